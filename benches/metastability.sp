ctl_comparator metastability filter at microvolt overdrive

.param small=1u
.param medium=10u
.param large=1m

Vdd VDD 0 {vdd}
Vss VSS 0 0
Vstrobe STROBE 0 PULSE(0 {vdd} 10n 50p 50p 9.95n 20n)
Vcm CM 0 {vdd/2}
Vdifference DIFFERENCE 0 PWL(0 {-large} 28n {-large} 28.1n {small} 48n {small} 48.1n {-small} 68n {-small} 68.1n {medium} 88n {medium} 88.1n {-medium} 108n {-medium} 108.1n {large})
Einp INP CM DIFFERENCE 0 0.5
Einn INN CM DIFFERENCE 0 -0.5
Xdut INP INN STROBE OUTP OUTN ONE ZERO VALID VDD VSS ctl_comparator

* equal loads on both rails, as the dual-rail bit latch presents them
Cone ONE 0 10f
Czero ZERO 0 10f
Cvalid VALID 0 10f

* Keep reltol at 1e-5, because the two senses of a case differ by only 2 uV at the input.
.option method=gear reltol=1e-5 abstol=1e-15 vntol=1e-9

.control
set num_threads=1
tran 5p 130n

let supply = v(vdd)[0]
let half = supply / 2
let split = abs(v(outp) - v(outn)) / supply
let lower = (v(outp) + v(outn)) / 2 - abs(v(outp) - v(outn)) / 2
let split_at_valid = 1
let split_at_either_low = 0
let decisions_right = 1
let delay_1uv_ns = 0
let delay_10uv_ns = 0
let delay_1mv_ns = 0

* one case per strobe, the sense alternates
let case = 0
while case < 6
  let start = 10n + 20n * case
  let stop = start + 9.9n
  let input = 0
  let strobe_rise = -1
  let valid_rise = -1
  let lower_fall = -1
  let split_at_rise = -1
  let split_at_low = -1
  let one_end = -1
  let zero_end = -1
  meas tran input find v(difference) at=$&start
  meas tran strobe_rise when v(strobe)=$&half rise=1 from=$&start to=$&stop
  meas tran valid_rise when v(valid)=$&half rise=1 from=$&start to=$&stop
  meas tran lower_fall when lower=$&half fall=1 from=$&start to=$&stop
  if abs(input) < 1n or strobe_rise < start or valid_rise < start or lower_fall < start
    echo error: case $&case has no input or strobe or VALID or falling output
    quit 1
  end
  meas tran split_at_rise find split at=$&valid_rise
  meas tran split_at_low find split at=$&lower_fall
  if split_at_rise < 0 or split_at_low < 0
    echo error: no split read in case $&case
    quit 1
  end
  meas tran one_end find v(one) at=$&stop
  meas tran zero_end find v(zero) at=$&stop

  * figures of the case
  if split_at_rise < split_at_valid
    let split_at_valid = split_at_rise
  end
  if split_at_low > split_at_either_low
    let split_at_either_low = split_at_low
  end
  let delay = (valid_rise - strobe_rise) * 1e9
  if abs(input) < 2u and delay > delay_1uv_ns
    let delay_1uv_ns = delay
  end
  if abs(input) > 2u and abs(input) < 20u and delay > delay_10uv_ns
    let delay_10uv_ns = delay
  end
  if abs(input) > 20u and delay > delay_1mv_ns
    let delay_1mv_ns = delay
  end

  * decision at the end of the strobe
  if input > 0
    if one_end < half or zero_end > half
      let decisions_right = 0
    end
  else
    if zero_end < half or one_end > half
      let decisions_right = 0
    end
  end
  echo case $&case input $&input V delay $&delay ns split $&split_at_rise ONE $&one_end V ZERO $&zero_end V
  let case = case + 1
end

* reset state before every strobe
let case = 0
while case < 7
  let before = 9.9n + 20n * case
  let outp_reset = -1
  let outn_reset = -1
  let one_reset = supply
  let zero_reset = supply
  let valid_reset = supply
  meas tran outp_reset find v(outp) at=$&before
  meas tran outn_reset find v(outn) at=$&before
  meas tran one_reset find v(one) at=$&before
  meas tran zero_reset find v(zero) at=$&before
  meas tran valid_reset find v(valid) at=$&before
  if outp_reset < 0.9 * supply or outn_reset < 0.9 * supply
    let decisions_right = 0
  end
  if one_reset > 0.1 * supply or zero_reset > 0.1 * supply or valid_reset > 0.1 * supply
    let decisions_right = 0
  end
  let case = case + 1
end

echo split_at_valid = $&split_at_valid
echo split_at_either_low = $&split_at_either_low
echo delay_1uv_ns = $&delay_1uv_ns
echo delay_10uv_ns = $&delay_10uv_ns
echo delay_1mv_ns = $&delay_1mv_ns
echo decisions_right = $&decisions_right
.endc

.end
