* =============================================================================
* ringdown.ctl    Free response after an input pulse and a supply step
* =============================================================================

* At Q code 15 and each f0 code below, an AC run finds f0, then one
* transient holds a differential input pulse of a quarter period at one
* period, and a 10 mV step on vdd at 14 periods. Envelopes are the peak of
* the differential output in each cycle after the pulse. cm_shift is the
* output common mode's move from the step to the end, which shows that the
* step was applied.
*
* The bias of the outputs is checked in an operating point at the first
* code, f0 code 1 and Q code 15. At f0 code 0 every tail is off and the
* lines float on leakage, so a sound filter can fail there.

.control
set noaskquit

* The rail is read from the supply source, because no operating point is
* run before the first code.
setplot new
set store = $curplot
let rail = @vsupply[dc]
set biased = 0
let codes = vector(6)
let codes[0] = 1
let codes[1] = 2
let codes[2] = 4
let codes[3] = 8
let codes[4] = 16
let codes[5] = 31
let growth = -1
let cm_ripple = -1
let q_ring_table = vector(6) * 0
let growth_table = vector(6) * 0
let ripple_table = vector(6) * 0
let shift_table = vector(6) * 0

alter vq3 dc = rail
alter vq2 dc = rail
alter vq1 dc = rail
alter vq0 dc = rail

let run = 0
repeat 6
  let code = codes[run]
  let bit4 = rail * floor(code / 16)
  let bit3 = rail * (floor(code / 8) - 2 * floor(code / 16))
  let bit2 = rail * (floor(code / 4) - 2 * floor(code / 8))
  let bit1 = rail * (floor(code / 2) - 2 * floor(code / 4))
  let bit0 = rail * (code - 2 * floor(code / 2))
  alter vf4 dc = bit4
  alter vf3 dc = bit3
  alter vf2 dc = bit2
  alter vf1 dc = bit1
  alter vf0 dc = bit0
  alter @vinp[pwl] = [ 0 0 1 0 ]
  alter @vinn[pwl] = [ 0 0 1 0 ]
  alter @vdd[pwl] = [ 0 0 1 0 ]

* Bias at the first code. A line that no device drives settles at 0 V, and
* one that floats on leakage drifts from the other. The flag is a variable,
* so that it also stands when the operating point failed.
  if run = 0
    op
    let out_low = v(outp)
    if v(outn) < out_low
      let out_low = v(outn)
    end
    if out_low >= 0.1 & abs(v(outp) - v(outn)) <= 0.05
      set biased = 1
    end
    setplot $store
    if $biased = 0
      echo "error: the outputs outp and outn are not both biased near the common mode at f0 code 1 and Q code 15"
    end
  end

* f0 from the -3 dB points
  ac dec 100 50 100k
  set sweep = $curplot
  let gain = mag(v(outp) - v(outn))
  meas ac gain_peak max gain
  let gain_edge = gain_peak / sqrt(2)
  meas ac f_lower when gain = gain_edge cross = 1
  meas ac f_upper when gain = gain_edge cross = 2
  let period = 1 / sqrt(f_lower * f_upper)
  setplot $store
  let period = {$sweep}.period
  destroy $sweep

* Stimulus times
  let pulse_start = period
  let pulse_end = 1.25 * period
  let edge = period / 200
  let step_time = 14 * period
  let stop = 24 * period
  let step = period / 100
  set t_start = "$&pulse_start"
  let value = pulse_start + edge
  set t_rise = "$&value"
  set t_end = "$&pulse_end"
  let value = pulse_end + edge
  set t_fall = "$&value"
  set t_step = "$&step_time"
  let value = step_time + edge
  set t_stepped = "$&value"
  set t_stop = "$&stop"
  set t_print = "$&step"
  alter @vinp[pwl] = [ 0 0 $t_start 0 $t_rise 0.02 $t_end 0.02 $t_fall 0 ]
  alter @vinn[pwl] = [ 0 0 $t_start 0 $t_rise -0.02 $t_end -0.02 $t_fall 0 ]
  alter @vdd[pwl] = [ 0 0 $t_step 0 $t_stepped 0.01 ]

* Windows of cycles 1, 2 and 8 after the pulse and of the last two cycles
  let from = pulse_end
  set one_from = "$&from"
  let to = pulse_end + period
  set one_to = "$&to"
  set two_from = "$&to"
  let to = pulse_end + 2 * period
  set two_to = "$&to"
  let from = pulse_end + 7 * period
  set eight_from = "$&from"
  let to = pulse_end + 8 * period
  set eight_to = "$&to"
  let from = stop - 2 * period
  set last_from = "$&from"

  tran $t_print $t_stop 0 $t_print
  set wave = $curplot
  let rest = v(outp) - v(outn)
  meas tran rest_level find rest at = $t_start
  let swing = abs(v(outp) - v(outn) - rest_level)
  let cm = (v(outp) + v(outn)) / 2
  meas tran envelope_1 max swing from = $one_from to = $one_to
  meas tran envelope_2 max swing from = $two_from to = $two_to
  meas tran envelope_8 max swing from = $eight_from to = $eight_to
  meas tran cm_pp pp cm from = $last_from to = $t_stop
  meas tran cm_before find cm at = $t_step
  meas tran cm_after find cm at = $t_stop
  let cm_move = cm_after - cm_before

  let ratio = envelope_8 / envelope_1
  let decay = envelope_2 / envelope_8
  let q_decay = 0
  if decay > 1
    let q_decay = pi * 6 / ln(decay)
  end
  setplot $store
  let growth_table[run] = {$wave}.ratio
  let q_ring_table[run] = {$wave}.q_decay
  let ripple_table[run] = {$wave}.cm_pp
  let shift_table[run] = {$wave}.cm_move
  destroy $wave
  let run = run + 1
end

* -----------------------------------------------------------------------------
* Figures
* -----------------------------------------------------------------------------

let cm_shift = 0
let run = 0
repeat 6
  if abs(shift_table[run]) > abs(cm_shift)
    let cm_shift = shift_table[run]
  end
  if growth_table[run] > growth
    let growth = growth_table[run]
  end
  if ripple_table[run] > cm_ripple
    let cm_ripple = ripple_table[run]
  end
  let run = run + 1
end
let q_ring = q_ring_table[5]
let q_ring_1 = q_ring_table[0]
print codes
print growth_table q_ring_table ripple_table shift_table
print growth cm_ripple cm_shift q_ring q_ring_1
.endc
