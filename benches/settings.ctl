* =============================================================================
* settings.ctl    Short search for the 1 kHz and 8 kHz settings
* =============================================================================

* The testbench drives the codes with the sources vf4..vf0 and vq3..vq0 and
* reads the differential output outp - outn for an input of 1 V. The
* settings keep the rules and the five stages of tune.ctl, but each rule is
* found as the edge of a bisection, so it holds only while f0 rises with
* the f0 code and Q with the Q code. Every point is measured once, as
* tune.ctl measures it, and kept in tables indexed by 16 f0 code + Q code.
* The plot left in $store holds rail, code_1k, code_8k, code_q5 and those
* tables for the bench that follows.

.control
set noaskquit

* The rail is read from the supply source, because no operating point is
* run before the first job.
setplot new
set store = $curplot
let rail = @vsupply[dc]
set biased = 0
let checked = 0
let f0_table = vector(512) * 0
let q_table = vector(512) * 0
let measured = vector(512) * 0
let code_1k = 0
let code_8k = 0
let code_q5 = -1
let broken = 0

* Two searches run side by side. Search kind 1 finds the lowest f0 code
* with f0 of at least 8 kHz, kind 2 one above the highest f0 code with f0 of
* at most 1 kHz, and kind 3 the lowest Q code with Q of at least 5. under
* is the highest code known to lie below the edge, over the lowest known
* to lie on or above it.
let kind = vector(2) * 0
let fixed = vector(2) * 0
let under = vector(2) * 0
let over = vector(2) * 0
let guess = vector(2) * 0
let active = vector(2) * 0

* -----------------------------------------------------------------------------
* Stages
* -----------------------------------------------------------------------------

* 1: settings at Q code 15.  2: the Q of 5 code at both settings.  3: the
* settings at the Q of 5 code.  4 and 5 repeat 2 and 3, and cost no run
* where the settings or the code did not move.
let stage = 1
repeat 5
  let active = vector(2) * 0
  let settle = 0
  if stage = 1
    let settle = 1
  end
  if (stage = 3 | stage = 5) & code_q5 >= 0
    let settle = 1
  end
  let pick = 0
  if (stage = 2 | stage = 4) & code_1k + code_8k > 0
    let pick = 1
  end
  if broken > 0
    let settle = 0
    let pick = 0
  end

  if settle = 1
    let column = 15
    if stage > 1
      let column = code_q5
    end
    let kind[0] = 1
    let kind[1] = 2
    let fixed[0] = column
    let fixed[1] = column
    let under[0] = 0
    let under[1] = 0
    let over[0] = 32
    let over[1] = 32
    let guess[0] = -9
    let guess[1] = -9
    if code_8k > 0
      let guess[0] = code_8k
    end
    if code_1k > 0
      let guess[1] = code_1k + 1
    end
    let active[0] = 1
    let active[1] = 1
  end

  if pick = 1
    let kind[0] = 3
    let kind[1] = 3
    let fixed[0] = code_1k
    let fixed[1] = code_8k
    let under[0] = -1
    let under[1] = -1
    let over[0] = 16
    let over[1] = 16
    let guess[0] = -9
    let guess[1] = -9
    if code_q5 >= 0
      let guess[0] = code_q5
      let guess[1] = code_q5
    end
    if code_1k > 0
      let active[0] = 1
    end
    if code_8k > 0
      let active[1] = 1
    end
  end

* -----------------------------------------------------------------------------
* Bisection
* -----------------------------------------------------------------------------

* The probe is the guess, then its lower and its upper neighbour, and the
* middle of the bracket once those are decided. A guess of -9 lies outside
* every bracket, so that search bisects from the start. A point measured
* before is read from the tables.
  let busy = active[0] + active[1]
  while busy > 0
    let jobs = 0
    let job_f = vector(2) * 0
    let job_q = vector(2) * 0
    let slot = 0
    repeat 2
      let waiting = 0
      while active[slot] > 0 & waiting = 0
        if over[slot] - under[slot] <= 1
          let active[slot] = 0
        else
          let probe = floor((under[slot] + over[slot]) / 2)
          let try = guess[slot] + 1
          if try > under[slot] & try < over[slot]
            let probe = try
          end
          let try = guess[slot] - 1
          if try > under[slot] & try < over[slot]
            let probe = try
          end
          let try = guess[slot]
          if try > under[slot] & try < over[slot]
            let probe = try
          end
          let f = probe
          let q = fixed[slot]
          if kind[slot] = 3
            let f = fixed[slot]
            let q = probe
          end
          let index = 16 * f + q

          if measured[index] > 0
            let value_f = f0_table[index]
            let value_q = q_table[index]
            if value_f > 0 & value_f - value_f = 0 & value_q > 0 & value_q - value_q = 0
              let up = 0
              if kind[slot] = 1 & value_f >= 8000
                let up = 1
              end
              if kind[slot] = 2 & value_f > 1000
                let up = 1
              end
              if kind[slot] = 3 & value_q >= 5
                let up = 1
              end
              if up = 1
                let over[slot] = probe
              else
                let under[slot] = probe
              end
            else
              echo "error: settings: f0 code $&f at Q code $&q gave no f0 or Q, so no setting is found"
              let broken = 1
              let active = vector(2) * 0
            end
          else
            let waiting = 1
            if jobs = 0 | job_f[0] <> f | job_q[0] <> q
              let job_f[jobs] = f
              let job_q[jobs] = q
              let jobs = jobs + 1
            end
          end
        end
      end
      let slot = slot + 1
    end

* -----------------------------------------------------------------------------
* AC run of every job
* -----------------------------------------------------------------------------

    let job = 0
    while job < jobs
      let code = job_f[job]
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
      let code = job_q[job]
      let bit3 = rail * floor(code / 8)
      let bit2 = rail * (floor(code / 4) - 2 * floor(code / 8))
      let bit1 = rail * (floor(code / 2) - 2 * floor(code / 4))
      let bit0 = rail * (code - 2 * floor(code / 2))
      alter vq3 dc = bit3
      alter vq2 dc = bit2
      alter vq1 dc = bit1
      alter vq0 dc = bit0

* Bias at the first job. At f0 code 0 every tail is off and the lines float
* on leakage, so the check waits for a code that is on. The flag is a
* variable, so that it also stands when the operating point failed.
      if checked = 0
        let checked = 1
        let bias_f = job_f[job]
        let bias_q = job_q[job]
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
          echo "error: the outputs outp and outn are not both biased near the common mode at f0 code $&bias_f and Q code $&bias_q"
        end
      end

* A coarse sweep finds the band, and a fine one over a factor of 2 each
* side of its centre reads the peak and the -3 dB points, as in tune.ctl.
* An analysis that does not run leaves the store as the current plot, so
* each sweep is checked to be a new plot before it is destroyed, and a
* failed measure leaves f0 and Q at 0.
      let band = 0
      let f_centre = 0
      let q_width = 0
      ac dec 20 50 100k
      set sweep = $curplot
      strcmp same $sweep $store
      if $same <> 0
        let gain = mag(v(outp) - v(outn))
        let coarse_lower = 0
        let coarse_upper = 0
        meas ac coarse_peak max gain
        let coarse_edge = coarse_peak / sqrt(2)
        meas ac coarse_lower when gain = coarse_edge cross = 1
        meas ac coarse_upper when gain = coarse_edge cross = 2
        let usable = 0
        if coarse_lower > 0 & coarse_upper > coarse_lower
          let usable = 1
          let low = sqrt(coarse_lower * coarse_upper) / 2
          let high = 4 * low
          set band_low = "$&low"
          set band_high = "$&high"
        end
        setplot $store
        let band = {$sweep}.usable
        destroy $sweep
      end

      if band = 1
        ac dec 500 $band_low $band_high
        set sweep = $curplot
        strcmp same $sweep $store
        if $same <> 0
          let gain = mag(v(outp) - v(outn))
          let f_lower = 0
          let f_upper = 0
          meas ac gain_peak max gain
          let gain_edge = gain_peak / sqrt(2)
          meas ac f_lower when gain = gain_edge cross = 1
          meas ac f_upper when gain = gain_edge cross = 2
          let f_centre = 0
          let q_width = 0
          if f_lower > 0 & f_upper > f_lower
            let f_centre = sqrt(f_lower * f_upper)
            let q_width = f_centre / (f_upper - f_lower)
          end
          setplot $store
          let f_centre = {$sweep}.f_centre
          let q_width = {$sweep}.q_width
          destroy $sweep
        end
      end

      let entry = 16 * job_f[job] + job_q[job]
      let f0_table[entry] = f_centre
      let q_table[entry] = q_width
      let measured[entry] = 1
      let job = job + 1
    end
    let busy = active[0] + active[1]
  end

* -----------------------------------------------------------------------------
* Settings
* -----------------------------------------------------------------------------

  if settle = 1 & broken = 0
    let code_8k = 0
    if over[0] <= 31
      let code_8k = over[0]
    end
    let code_1k = 0
    if over[1] >= 2
      let code_1k = over[1] - 1
    end
  end

* The Q of 5 code must hold at both settings, or at the one setting found
* when the range misses the other.
  if pick = 1 & broken = 0
    let q5_1k = 0
    let q5_8k = 0
    if code_1k > 0
      let q5_1k = over[0]
    end
    if code_8k > 0
      let q5_8k = over[1]
    end
    let code_q5 = -1
    if q5_1k <= 15 & q5_8k <= 15
      let code_q5 = q5_1k
      if q5_8k > code_q5
        let code_q5 = q5_8k
      end
    end
  end
  let stage = stage + 1
end

* A broken search leaves no setting, so that the benches measure nothing.
if broken > 0
  let code_1k = 0
  let code_8k = 0
  let code_q5 = -1
end

* -----------------------------------------------------------------------------
* Figures
* -----------------------------------------------------------------------------

if broken = 0
  if code_1k > 0
    print code_1k
  else
    echo "settings: no f0 code gives f0 of at most 1 kHz, so there is no 1k setting"
  end
  if code_8k > 0
    print code_8k
  else
    echo "settings: no f0 code reaches 8 kHz, so there is no 8k setting"
  end
  if code_q5 >= 0
    print code_q5
  else
    echo "settings: no Q code gives Q of at least 5 at the settings, so there is no Q of 5 code"
  end
end

if code_q5 >= 0 & code_1k > 0 & code_8k > 0
  let f0_1k_hz = f0_table[16 * code_1k + code_q5]
  let f0_8k_hz = f0_table[16 * code_8k + code_q5]
  let q_8k_q5 = q_table[16 * code_8k + code_q5]
  print f0_1k_hz f0_8k_hz q_8k_q5
end
.endc
