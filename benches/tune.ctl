* =============================================================================
* tune.ctl    Tuning range and quality factor over the codes
* =============================================================================

* The testbench drives the codes with the sources vf4..vf0 and vq3..vq0 and
* reads the differential output outp - outn for an input of 1 V. Results
* are kept in two tables indexed by 16 f0 code + Q code.
*
* The bias of the outputs is checked in an operating point at the first
* job, f0 code 1 and Q code 15. At f0 code 0 every tail is off and the
* lines float on leakage, so a sound filter can fail there.

.control
set noaskquit

* The rail is read from the supply source, because no operating point is
* run before the first job.
setplot new
set store = $curplot
let rail = @vsupply[dc]
set biased = 0
let f0_table = vector(512) * 0
let q_table = vector(512) * 0
let code_1k = 0
let code_8k = 0
let code_q5 = -1
let last_1k = -1
let last_8k = -1
let last_q5 = -2

* -----------------------------------------------------------------------------
* Stages
* -----------------------------------------------------------------------------

* 1: f0 codes 1 to 31 at Q code 15.  2: all Q codes at both settings.
* 3: f0 codes 1 to 31 at Q codes 0 and the Q of 5 code.  4 and 5 repeat 2
* and 3 once when the settings move.
let stage = 1
repeat 5
  let jobs = 0
  if stage = 1
    let jobs = 31
    let job_f = vector(31) + 1
    let job_q = vector(31) * 0 + 15
  end
  if (stage = 2 | stage = 4) & code_1k + code_8k > 0
    if code_1k <> last_1k | code_8k <> last_8k
      let first = code_1k
      let second = code_8k
      if first = 0
        let first = code_8k
      end
      if second = 0
        let second = code_1k
      end
      let jobs = 32
      let index = vector(32)
      let job_q = index - 16 * floor(index / 16)
      let job_f = first + (second - first) * floor(index / 16)
      let last_1k = code_1k
      let last_8k = code_8k
    end
  end
  if (stage = 3 | stage = 5) & code_q5 >= 0
    if code_q5 <> last_q5
      let jobs = 62
      let index = vector(62)
      let job_f = index - 31 * floor(index / 31) + 1
      let job_q = code_q5 * floor(index / 31)
      let last_q5 = code_q5
    end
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

* Bias at the first job. A line that no device drives settles at 0 V, and
* one that floats on leakage drifts from the other. The flag is a variable,
* so that it also stands when the operating point failed.
    if stage = 1 & job = 0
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

* A coarse sweep finds the band, and a fine one over a factor of 2 each
* side of its centre reads the peak and the -3 dB points.
    ac dec 20 50 100k
    set sweep = $curplot
    let gain = mag(v(outp) - v(outn))
    meas ac coarse_peak max gain
    let coarse_edge = coarse_peak / sqrt(2)
    meas ac coarse_lower when gain = coarse_edge cross = 1
    meas ac coarse_upper when gain = coarse_edge cross = 2
    let low = sqrt(coarse_lower * coarse_upper) / 2
    let high = 4 * low
    set band_low = "$&low"
    set band_high = "$&high"
    setplot $store
    destroy $sweep

    ac dec 500 $band_low $band_high
    set sweep = $curplot
    let gain = mag(v(outp) - v(outn))
    meas ac gain_peak max gain
    let gain_edge = gain_peak / sqrt(2)
    meas ac f_lower when gain = gain_edge cross = 1
    meas ac f_upper when gain = gain_edge cross = 2
    let f_centre = sqrt(f_lower * f_upper)
    let q_width = f_centre / (f_upper - f_lower)

    setplot $store
    let slot = 16 * job_f[job] + job_q[job]
    let f0_table[slot] = {$sweep}.f_centre
    let q_table[slot] = {$sweep}.q_width
    destroy $sweep
    let job = job + 1
  end

* -----------------------------------------------------------------------------
* Settings
* -----------------------------------------------------------------------------

* The 1 kHz setting is the highest f0 code at most 1 kHz and the 8 kHz
* setting the lowest at least 8 kHz, at Q code 15 first, then at the Q of 5
* code once it is known.
  let settle = 0
  if stage = 1
    let settle = 1
  end
  if (stage = 3 | stage = 5) & code_q5 >= 0
    let settle = 1
  end
  if settle = 1
    let column = 15
    if stage > 1
      let column = code_q5
    end
    let code_1k = 0
    let code_8k = 0
    let f = 31
    repeat 31
      let frequency = f0_table[16 * f + column]
      if frequency >= 8000
        let code_8k = f
      end
      let f = f - 1
    end
    let f = 1
    repeat 31
      let frequency = f0_table[16 * f + column]
      if frequency <= 1000 & frequency > 0
        let code_1k = f
      end
      let f = f + 1
    end
  end

* The Q of 5 code is the lowest Q code with Q of at least 5 at both
* settings, or at the one setting found when the range misses the other
  if (stage = 2 | stage = 4) & code_1k + code_8k > 0
    let code_q5 = -1
    let q = 15
    repeat 16
      let q_1k = 5
      let q_8k = 5
      if code_1k > 0
        let q_1k = q_table[16 * code_1k + q]
      end
      if code_8k > 0
        let q_8k = q_table[16 * code_8k + q]
      end
      if q_1k >= 5 & q_8k >= 5
        let code_q5 = q
      end
      let q = q - 1
    end
  end
  let stage = stage + 1
end

* -----------------------------------------------------------------------------
* Figures
* -----------------------------------------------------------------------------

* Every Q code was run at the settings of stage 2 or 4. Settings that moved
* in stage 5 were never run at every Q code, so their Q figures would read
* empty entries of the table.
if code_1k + code_8k > 0 & (code_1k <> last_1k | code_8k <> last_8k)
  echo "error: the settings moved in the last stage, so Q was not run at every Q code there"
end

let f_code_first = 1
let f_code_last = 31
print f_code_first f_code_last

* Q over the f0 codes at Q code 15
let q_max = 0
let q_min = 1e9
let f = 1
repeat 31
  let value = q_table[16 * f + 15]
  if value > q_max
    let q_max = value
  end
  if value < q_min
    let q_min = value
  end
  let f = f + 1
end
let q_spread = q_max / q_min
print q_spread

if code_1k > 0 & code_8k > 0
  print code_1k code_8k
end

* The range ends need only the Q of 5 code, so a range that misses one
* setting still prints them and fails on its value.
if code_q5 >= 0
  print code_q5
  let f0_lowest_hz = f0_table[16 + code_q5]
  let f0_highest_hz = f0_table[16 * 31 + code_q5]
  let q_31_top = q_table[16 * 31 + 15]
  print f0_lowest_hz f0_highest_hz q_31_top
end

if code_q5 >= 0 & code_1k > 0 & code_8k > 0
  let f0_1k_hz = f0_table[16 * code_1k + code_q5]
  let f0_8k_hz = f0_table[16 * code_8k + code_q5]
  let q_8k_q5 = q_table[16 * code_8k + code_q5]
  print f0_1k_hz f0_8k_hz q_8k_q5

  let q_lowest = q_table[16 * code_1k]
  if q_table[16 * code_8k] > q_lowest
    let q_lowest = q_table[16 * code_8k]
  end
  let q_highest = q_table[16 * code_1k + 15]
  if q_table[16 * code_8k + 15] < q_highest
    let q_highest = q_table[16 * code_8k + 15]
  end
  let q_top = q_highest
  print q_lowest q_highest q_top

* Largest ratio of adjacent Q codes below Q of 5, at both settings
  let q_step = 0
  let q = 0
  repeat 15
    let low = q_table[16 * code_1k + q]
    if low < 5
      let ratio = q_table[16 * code_1k + q + 1] / low
      if ratio > q_step
        let q_step = ratio
      end
    end
    let low = q_table[16 * code_8k + q]
    if low < 5
      let ratio = q_table[16 * code_8k + q + 1] / low
      if ratio > q_step
        let q_step = ratio
      end
    end
    let q = q + 1
  end
  print q_step
end
.endc
