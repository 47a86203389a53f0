* ctl_adc5 without its ctl_timing
.subckt ctl_adc5 VIN CLK D4 D3 D2 D1 D0 DONE VDD VSS
Xslice4 VIN RST_B ASSIST_B SAMPLE SAMPLE_B HOLD STROBE4 CLEAR ONE4 ZERO4 VALID4 VDD VSS ctl_slice4
Xslice3 VIN RST_B ASSIST_B SAMPLE SAMPLE_B HOLD STROBE3 CLEAR ZERO4 ONE3 ZERO3 VALID3 VDD VSS ctl_slice3
Xslice2 VIN RST_B ASSIST_B SAMPLE SAMPLE_B HOLD STROBE2 CLEAR ZERO4 ZERO3 ONE2 ZERO2 VALID2 VDD VSS ctl_slice2
Xslice1 VIN RST_B ASSIST_B SAMPLE SAMPLE_B HOLD STROBE1 CLEAR ZERO4 ZERO3 ZERO2 ONE1 ZERO1 VALID1 VDD VSS ctl_slice1
Xslice0 VIN RST_B ASSIST_B SAMPLE SAMPLE_B HOLD STROBE0 CLEAR ZERO4 ZERO3 ZERO2 ZERO1 ONE0 ZERO0 VALID0 VDD VSS ctl_slice0
.ends
