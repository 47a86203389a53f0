ctl_comparator metastability filter at microvolt overdrive about its own trip point

.param large=1m
.param candidate=0

Vdd VDD 0 {vdd}
Vss VSS 0 0
Vstrobe STROBE 0 PULSE(0 {vdd} 2n 50p 50p 9.95n 15n)
Vcm CM 0 {vdd/2}
Vdifference DIFFERENCE 0 PWL(0 {-large} 13n {-large} 13.1n {candidate})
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

* Every run is a ZERO decision at -1 mV followed by the strobe under test, so each case sees
* the same history. The trip point is found by bisection on that second strobe, and the cases
* sit at 1 uV, 10 uV and 1 mV either side of it, because the extracted layout's own offset of
* a few mV would turn a microvolt input about VDD/2 into a millivolt one.
let supply = 0
let half = 0
let low = -10m
let high = 10m
let steps = 20
let case_count = 8
let offsets = vector(case_count)
let offsets[0] = low
let offsets[1] = high
let offsets[2] = 1u
let offsets[3] = -1u
let offsets[4] = 10u
let offsets[5] = -10u
let offsets[6] = 1m
let offsets[7] = -1m
let trip = 0
let split_at_valid = 1
let split_at_either_low = 0
let decisions_right = 1
let delay_1uv_ns = 0
let delay_10uv_ns = 0
let delay_1mv_ns = 0

let run = 0
while run < steps + case_count - 2
  * the search's two ends, then the bisection, then the cases
  if run < 2
    let input = offsets[run]
  else
    if run < steps
      let input = (low + high) / 2
    else
      let input = trip + offsets[run - steps + 2]
    end
  end
  alterparam candidate = $&input
  reset
  tran 5p 27.5n
  set sim = $curplot
  let finish = time[length(time) - 1]
  if finish < 27.4n
    echo error: run $&run at $&input V stopped at $&finish s
    quit 1
  end

  let supply = v(vdd)[0]
  let half = supply / 2
  let split = abs(v(outp) - v(outn)) / supply
  let lower = (v(outp) + v(outn)) / 2 - abs(v(outp) - v(outn)) / 2
  let rails = v(one) + v(zero) + v(valid)
  meas tran strobe_rise when v(strobe)=$&half td=16n rise=1
  meas tran one_end find v(one) at=26.9n
  meas tran zero_end find v(zero) at=26.9n
  meas tran valid_end find v(valid) at=26.9n
  meas tran lower_end find lower at=26.9n
  meas tran outp_first find v(outp) at=1.9n
  meas tran outn_first find v(outn) at=1.9n
  meas tran rails_first find rails at=1.9n
  meas tran outp_second find v(outp) at=16.9n
  meas tran outn_second find v(outn) at=16.9n
  meas tran rails_second find rails at=16.9n

  * crossings only where the run shows them, as a measure that finds none voids the run
  let valid_rise = -1
  let split_at_rise = -1
  let lower_fall = -1
  let split_at_low = -1
  if valid_end > half
    meas tran valid_rise when v(valid)=$&half td=17n rise=1
    meas tran split_at_rise find split at=$&valid_rise
  end
  if lower_end < half
    meas tran lower_fall when lower=$&half td=17n fall=1
    meas tran split_at_low find split at=$&lower_fall
  end

  * keep the run's figures in the constant plot and drop the run
  setplot const
  foreach name supply strobe_rise valid_rise lower_fall split_at_rise split_at_low one_end zero_end valid_end outp_first outn_first rails_first outp_second outn_second rails_second
    let $name = {$sim}.$name
  end
  destroy $sim
  let half = supply / 2
  if strobe_rise < 17n
    echo error: run $&run at $&input V has no strobe under test
    quit 1
  end

  * reset state before both strobes
  if outp_first < 0.9 * supply or outn_first < 0.9 * supply or outp_second < 0.9 * supply or outn_second < 0.9 * supply
    let decisions_right = 0
  end
  if rails_first > 0.1 * supply or rails_second > 0.1 * supply
    let decisions_right = 0
  end

  * decision at the end of the strobe under test
  let decision = 0
  if one_end > half and zero_end < half
    let decision = 1
  end
  if zero_end > half and one_end < half
    let decision = -1
  end
  * An undecided strobe in the bisection lies within far less than a microvolt of the trip
  * point, so the search ends there. Anywhere else it fails the run.
  if decision = 0
    if run >= 2 and run < steps
      let trip = input
      let low = input
      let high = input
      let run = steps - 1
    else
      echo error: run $&run at $&input V ends with ONE at $&one_end V and ZERO at $&zero_end V
      quit 1
    end
  end

  if run = 0 and decision = 1
    echo error: ONE at $&low V, the trip point lies below the search
    quit 1
  end
  if run = 1 and decision = -1
    echo error: ZERO at $&high V, the trip point lies above the search
    quit 1
  end
  if run >= 2 and run < steps and decision <> 0
    if decision = 1
      let high = input
    else
      let low = input
    end
    let trip = (low + high) / 2
  end

  * figures of the cases
  if run >= steps
    if valid_rise < 17n or lower_fall < 17n
      echo error: VALID or an output did not move at $&input V
      quit 1
    end
    let overdrive = input - trip
    if overdrive > 0 and decision = -1
      let decisions_right = 0
    end
    if overdrive < 0 and decision = 1
      let decisions_right = 0
    end
    if split_at_rise < split_at_valid
      let split_at_valid = split_at_rise
    end
    if split_at_low > split_at_either_low
      let split_at_either_low = split_at_low
    end
    let delay = (valid_rise - strobe_rise) * 1e9
    if abs(overdrive) < 2u and delay > delay_1uv_ns
      let delay_1uv_ns = delay
    end
    if abs(overdrive) > 2u and abs(overdrive) < 20u and delay > delay_10uv_ns
      let delay_10uv_ns = delay
    end
    if abs(overdrive) > 20u and delay > delay_1mv_ns
      let delay_1mv_ns = delay
    end
    echo case overdrive $&overdrive V delay $&delay ns split $&split_at_rise decision $&decision
  end
  let run = run + 1
end

let trip_mv = trip * 1000
let resolution_uv = (high - low) * 1e6
echo trip_mv = $&trip_mv
echo resolution_uv = $&resolution_uv
echo split_at_valid = $&split_at_valid
echo split_at_either_low = $&split_at_either_low
echo delay_1uv_ns = $&delay_1uv_ns
echo delay_10uv_ns = $&delay_10uv_ns
echo delay_1mv_ns = $&delay_1mv_ns
echo decisions_right = $&decisions_right
.endc

.end
