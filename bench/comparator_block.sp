* comparator_block: decisions, delay and kickback at half an LSB
* ============================================================================
* comparator_block.sp    decisions, delay and kickback at half an LSB
* ============================================================================

.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include $ROOT/spice/comparator.spice

* ---------------------------------------------------------------- supply and references
Vsupply   vdd   0  {vdd}
Vcm_src   vcm_in 0  0.8
Rcm       vcm_in vcm  1k

* ---------------------------------------------------------------- preamp bias
* The sensor's bias diode is copied here, fed by the chip's 0.5 uA.
Xbias_diode  bias_p bias_p vdd vdd  sg13_lv_pmos w=7u l=4.5u ng=1 m=1
Ibias        bias_p 0  0.5u
* estimate of the mirror gate line
Cbias_line   bias_p 0  9p

* ---------------------------------------------------------------- top plates
* Each plate sits on 3.5 pF whose bottom plate is driven like the DAC's bottom
* plates. Every case closes the tops at 0.8 V with the bottoms at 1.0 V minus
* the common mode, then moves the bottoms to 0.2 V plus or minus 75 uV, which
* leaves about 0.125 mV between the plates after their parasitic load.
Xarray_a  plate_a bottom_a  cap_cmim w=48.3u l=48.3u m=1
Xarray_b  plate_b bottom_b  cap_cmim w=48.3u l=48.3u m=1
Rbottom_a bottom_a_in bottom_a  1k
Rbottom_b bottom_b_in bottom_b  1k

Vtop_drive top_in 0 pwl(
+ 0 0  0.05u 0  0.052u {vdd}  1u {vdd}
+ 1.002u 0  4.55u 0  4.552u {vdd}  5.5u {vdd}
+ 5.502u 0  9.05u 0  9.052u {vdd}  10u {vdd}
+ 10.002u 0  13.55u 0  13.552u {vdd}  14.5u {vdd}
+ 14.502u 0)

Vbottom_a bottom_a_in 0 pwl(
+ 0 0.740000  1.2u 0.740000  1.22u 0.200075  4.6u 0.200075
+ 4.62u 0.740000  5.7u 0.740000  5.72u 0.199925  9.1u 0.199925
+ 9.12u 0.490000  10.2u 0.490000  10.22u 0.200075  13.6u 0.200075
+ 13.62u 0.490000  14.7u 0.490000  14.72u 0.199925)

Vbottom_b bottom_b_in 0 pwl(
+ 0 0.740000  1.2u 0.740000  1.22u 0.199925  4.6u 0.199925
+ 4.62u 0.740000  5.7u 0.740000  5.72u 0.200075  9.1u 0.200075
+ 9.12u 0.490000  10.2u 0.490000  10.22u 0.199925  13.6u 0.199925
+ 13.62u 0.490000  14.7u 0.490000  14.72u 0.200075)

Vstrobe_drive strobe_in 0 pwl(
+ 0 0  2u 0  2.002u {vdd}  2.5u {vdd}
+ 2.502u 0  3u 0  3.002u {vdd}  3.5u {vdd}
+ 3.502u 0  4u 0  4.002u {vdd}  4.5u {vdd}
+ 4.502u 0  6.5u 0  6.502u {vdd}  7u {vdd}
+ 7.002u 0  7.5u 0  7.502u {vdd}  8u {vdd}
+ 8.002u 0  8.5u 0  8.502u {vdd}  9u {vdd}
+ 9.002u 0  11u 0  11.002u {vdd}  11.5u {vdd}
+ 11.502u 0  12u 0  12.002u {vdd}  12.5u {vdd}
+ 12.502u 0  13u 0  13.002u {vdd}  13.5u {vdd}
+ 13.502u 0  15.5u 0  15.502u {vdd}  16u {vdd}
+ 16.002u 0  16.5u 0  16.502u {vdd}  17u {vdd}
+ 17.002u 0  17.5u 0  17.502u {vdd}  18u {vdd}
+ 18.002u 0)
Vpreamp_drive preamp_in 0 pwl(0 0  0.1u 0  0.102u {vdd})

* ---------------------------------------------------------------- control buffers
Xbuf_top_a   top_a     top_in     vdd 0  sg13g2_buf_2
Xbuf_top_b   top_b     top_in     vdd 0  sg13g2_buf_2
Xbuf_preamp  preamp_on preamp_in  vdd 0  sg13g2_buf_2
Xbuf_strobe  strobe    strobe_in  vdd 0  sg13g2_buf_2

* ---------------------------------------------------------------- comparator and its load
Xcomparator  plate_a plate_b vcm top_a top_b preamp_on strobe decision bias_p vdd 0  comparator
Xbuf_load    decision_out decision vdd 0  sg13g2_buf_2

* The first case expects a high decision, so the hold latch starts low and
* every first strobe of a case must flip it.
.ic v(decision)=0 v(plate_a)=0.8 v(plate_b)=0.8

.control
set num_threads=1
save v(plate_a) v(plate_b) v(decision) v(strobe) v(vdd)
tran 1n 18.6u

* ---------------------------------------------------------------- strobe schedule
let supply = v(vdd)
let half_supply = supply[0]/2
let rises  = vector(12)
let expect = vector(12)
let index = 0
while index < 12
  let phase = floor(index/3)
  let rises[index] = phase*4.5u + 2u + (index - phase*3)*1u
  let expect[index] = 1 - 2*(phase - 2*floor(phase/2))
  let index = index + 1
end
let plate_difference = v(plate_a) - v(plate_b)

* ---------------------------------------------------------------- per strobe checks
let failures = 0
let missing = 0
let delay_worst = 0
let kick_worst = 0
let input_least = 1
let index = 0
while index < 12
  let first = (index - 3*floor(index/3)) = 0
  let t_rise = rises[index]
  let t_before = t_rise - 5n
  let t_valid = t_rise + 200n
  let t_after = t_rise + 540n
  let t_hold = t_rise + 990n
  if first
    let t_window = t_valid
  else
    let t_window = t_rise
  end

  let edge = -10
  let level = -10
  let lowest = -10
  let highest = -10
  let before = -10
  let after = -10
  meas tran edge when v(strobe)=$&half_supply rise=1 td=$&t_before
  meas tran level find v(decision) at=$&t_valid
  meas tran lowest min v(decision) from=$&t_window to=$&t_hold
  meas tran highest max v(decision) from=$&t_window to=$&t_hold
  meas tran before find plate_difference at=$&t_before
  meas tran after find plate_difference at=$&t_after
  if (edge < -5) | (level < -5) | (lowest < -5) | (highest < -5) | (before < -5) | (after < -5)
    let missing = missing + 1
  end

  if expect[index] > 0
    if (level < half_supply) | (lowest < half_supply)
      let failures = failures + 1
    end
  else
    if (level > half_supply) | (highest > half_supply)
      let failures = failures + 1
    end
  end

  if first
    let crossing = -10
    if expect[index] > 0
      meas tran crossing when v(decision)=$&half_supply rise=1 td=$&t_before
    else
      meas tran crossing when v(decision)=$&half_supply fall=1 td=$&t_before
    end
    if (crossing < -5) | (crossing > t_hold)
      let missing = missing + 1
    else
      let delay = crossing - edge
      if delay > delay_worst
        let delay_worst = delay
      end
    end
    if abs(before) < input_least
      let input_least = abs(before)
    end
  end

  let kick = abs(after - before)
  if kick > kick_worst
    let kick_worst = kick
  end
  let index = index + 1
end

* ---------------------------------------------------------------- figures
* A strobe whose measurement could not run counts as a wrong decision, and the
* delay and kickback are then left unprinted so that the run fails.
let failures = failures + missing
echo "strobes = 12"
print failures
if missing = 0
  let decision_delay_ns = delay_worst*1e9
  let kickback_mv = kick_worst*1e3
  let input_least_uv = input_least*1e6
  print decision_delay_ns
  print kickback_mv
  print input_least_uv
else
  echo "measurement missing on $&missing strobes"
end
.endc
.end
