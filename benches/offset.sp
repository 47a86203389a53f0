ctl_slice0 input-referred offset at the transition into code 15, by bisection on VIN

* VIN is the model's transition into code 15 (15/32 VDD, decided by row 0) plus shift/128 LSB.
* Keep shift a whole number, because alterparam rounds the value it carries to six digits.
.param shift=0

Vdd VDD 0 {vdd}
Vss VSS 0 0
Vin VIN 0 {vdd * 15 / 32 + shift * vdd / 4096}

* track at the operating point, then the sampling sequence
Vreset RST_B 0 PULSE(0 {vdd} 1n 100p 100p 1u 2u)
Vassist ASSIST_B 0 {vdd}
Vsample SAMPLE 0 PULSE({vdd} 0 1.5n 100p 100p 1u 2u)
Vsample_b SAMPLE_B 0 PULSE(0 {vdd} 1.5n 100p 100p 1u 2u)
Vhold HOLD 0 PULSE(0 {vdd} 2n 100p 100p 1u 2u)
Vclear CLEAR 0 PULSE({vdd} 0 2n 100p 100p 1u 2u)

* STROBE waits 6 ns after HOLD, twice what the plates need at ss, 125 C, 2.7 V to settle to 1/64 LSB.
Vstrobe STROBE 0 PULSE(0 {vdd} 8n 100p 100p 1u 2u)

* held upper decisions of code 15: D4 = 0, D3 = D2 = D1 = 1
Vz4 Z4 0 PULSE(0 {vdd} 3n 100p 100p 1u 2u)
Vz3 Z3 0 0
Vz2 Z2 0 0
Vz1 Z1 0 0

Xdut VIN RST_B ASSIST_B SAMPLE SAMPLE_B HOLD STROBE CLEAR Z4 Z3 Z2 Z1 ONE ZERO VALID VDD VSS ctl_slice0

.option noinit

.control
set num_threads=1
set numdgt=8

* bracket of the model's transition, in steps of 1/128 LSB
let lower = -64
let upper = 64
let widening = 64
let most_widenings = 4
let widenings = 0
let lower_found = 0
let upper_found = 0
let va_lower = 0
let va_upper = 0
let shift = lower
let runs = 0
let most_runs = 16

while runs < most_runs
  alterparam shift = $&shift
  reset
  * a 0.1 ns cap moved no sample's transition by more than one step of the bisection, at half the
  * CPU time of the 20 ps print step (CI budget, section Step cap)
  tran 20p 16n 0 0.1n

  * rails before the strobe and at the end
  let last = length(time) - 1
  let supply = v(vdd)[last]
  let va = v(vin)[0]
  let before = time lt 7.9n
  let one_before = vecmax(v(one) * before) / supply
  let zero_before = vecmax(v(zero) * before) / supply
  let one_level = v(one)[last] / supply
  let zero_level = v(zero)[last] / supply
  set run = $curplot
  setplot const
  let va = {$run}.va
  let one_before = {$run}.one_before
  let zero_before = {$run}.zero_before
  let one_level = {$run}.one_level
  let zero_level = {$run}.zero_level
  destroy $run
  let runs = runs + 1

  if one_before > 0.2 or zero_before > 0.2
    echo error: a rail rose before the strobe at VIN $&va V, ONE to $&one_before and ZERO to $&zero_before of VDD
    quit 1
  end
  if one_level > 0.8 and zero_level < 0.2
    let decision = 1
  else
    if zero_level > 0.8 and one_level < 0.2
      let decision = 0
    else
      echo error: no decision at VIN $&va V with ONE at $&one_level and ZERO at $&zero_level of VDD
      quit 1
    end
  end
  echo run $&runs shift $&shift VIN $&va decision $&decision

  * ends of the bracket, each widened while it decides the wrong way
  if lower_found = 0
    if decision = 1
      if widenings >= most_widenings
        echo error: ONE at the lower end VIN $&va V after $&widenings widenings, so the transition lies below it
        quit 1
      end
      let widenings = widenings + 1
      let upper = shift
      let va_upper = va
      let upper_found = 1
      let lower = shift - widening
      let shift = lower
      continue
    end
    let lower_found = 1
    let va_lower = va
    if upper_found = 0
      let shift = upper
      continue
    end
  else
    if upper_found = 0
      if decision = 0
        if widenings >= most_widenings
          echo error: ZERO at the upper end VIN $&va V after $&widenings widenings, so the transition lies above it
          quit 1
        end
        let widenings = widenings + 1
        let lower = shift
        let va_lower = va
        let upper = shift + widening
        let shift = upper
        continue
      end
      let upper_found = 1
      let va_upper = va
    else
      if decision = 1
        let upper = shift
        let va_upper = va
      else
        let lower = shift
        let va_lower = va
      end
    end
  end

  if upper - lower <= 1
    break
  end
  let shift = (lower + upper) / 2
end

if upper - lower > 1
  echo error: the bisection stopped after $&runs runs with VIN between $&va_lower and $&va_upper V
  quit 1
end
let va_transition = (va_lower + va_upper) / 2
print va_transition
echo widenings = $&widenings
.endc
