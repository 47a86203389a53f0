ctl_comparator input-referred offset by bisection

.param vdiff=0

Vdd VDD 0 {vdd}
Vss VSS 0 0
Vinp INP 0 {vdd/2 + vdiff/2}
Vinn INN 0 {vdd/2 - vdiff/2}
Vstrobe STROBE 0 PULSE(0 {vdd} 1n 100p 100p 20n 40n)
Xdut INP INN STROBE OUTP OUTN ONE ZERO VALID VDD VSS ctl_comparator

.control
set num_threads=1

let lower = -40m
let upper = 40m
let resolution = 50u
let steps = 16
let step = 0
let ends_found = 0
let vdiff = lower

while step < steps
  alterparam vdiff = $&vdiff
  reset
  tran 20p 8n

  * decision at the end of the strobe
  let last = length(time) - 1
  let one_level = v(one)[last] / v(vdd)[last]
  let zero_level = v(zero)[last] / v(vdd)[last]
  set run = $curplot
  setplot const
  let one_level = {$run}.one_level
  let zero_level = {$run}.zero_level
  destroy $run
  let step = step + 1
  if one_level > 0.8 and zero_level < 0.2
    let decision = 1
  else
    if zero_level > 0.8 and one_level < 0.2
      let decision = -1
    else
      echo error: no decision at vdiff = $&vdiff V with ONE at $&one_level and ZERO at $&zero_level of VDD
      quit 1
    end
  end
  echo step $&step vdiff $&vdiff decision $&decision

  * ends of the search range
  if ends_found = 0
    if decision = 1
      echo error: ONE at the lower end of the search so the offset is below $&lower V
      quit 1
    end
    let ends_found = 1
    let vdiff = upper
    continue
  end
  if ends_found = 1
    if decision = -1
      echo error: ZERO at the upper end of the search so the offset is above $&upper V
      quit 1
    end
    let ends_found = 2
  else
    if decision = 1
      let upper = vdiff
    else
      let lower = vdiff
    end
  end

  if upper - lower <= resolution
    break
  end
  let vdiff = (lower + upper) / 2
end

if upper - lower > resolution
  echo error: the bisection stopped after $&step steps with the offset between $&lower and $&upper V
  quit 1
end
let offset_mv = (lower + upper) / 2 * 1000
echo offset_mv = $&offset_mv
.endc
