* =============================================================================
* match.ctl    f0 and stability of one mismatch sample
* =============================================================================

* The codes are fixed, so that every sample is read at the same setting.
* They are the 1 kHz and 8 kHz settings and the Q of 5 code that the tune
* bench found at tt on the schematic.
*
* The bias of the outputs is checked in an operating point at the first
* job, the 1 kHz setting. At f0 code 0 every tail is off and the lines
* float on leakage, so a sound sample can fail there.

.control
set noaskquit

* Fixed codes
set code_1k = 2
set code_8k = 18
set code_q5 = 12

* Store of the results. The rail is read from the supply source, because
* no operating point is run before the first job.
setplot new
set store = $curplot
let rail = @vsupply[dc]
set biased = 0
let biased = 0
let code_1k = $code_1k
let code_8k = $code_8k
let code_q5 = $code_q5
let f0_1k = -1
let f0_8k = -1
let damping_table = vector(32) * 0
let measured_table = vector(32) * 0

* Jobs 0 and 1 read f0 at the two settings, jobs 2 to 32 the stability of
* f0 codes 1 to 31 at Q code 15
let job_f = vector(33) - 1
let job_q = vector(33) * 0 + 15
let job_f[0] = code_1k
let job_f[1] = code_8k
let job_q[0] = code_q5
let job_q[1] = code_q5

* -----------------------------------------------------------------------------
* AC run of every job
* -----------------------------------------------------------------------------

let job = 0
repeat 33

* Code bits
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
* so that it also stands when the operating point failed and left no
* vectors.
  if job = 0
    op
    let out_low = v(outp)
    if v(outn) < out_low
      let out_low = v(outn)
    end
    if out_low >= 0.1 & abs(v(outp) - v(outn)) <= 0.05
      set biased = 1
    end
    setplot $store
    let biased = $biased
    if $biased = 0
      echo "error: the outputs outp and outn are not both biased near the common mode at f0 code $code_1k and Q code $code_q5"
    end
  end

* f0 from the -3 dB points of the output, as in the tune bench
  if job < 2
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
    setplot $store
    if job = 0
      let f0_1k = {$sweep}.f_centre
    else
      let f0_8k = {$sweep}.f_centre
    end
    destroy $sweep
  end

* The reciprocal of a second-order band-pass response H at node A runs on
* a straight line, 1/H = (w0/Q + j (w - w0^2/w)) / k, so its real part
* has the sign of Q/k and its imaginary part that of k above f0. The
* phase of H therefore falls through f0 exactly when Q is positive and
* rises through 180 degrees when it is negative, whatever the sign of k.
* The points either side of the peak of a coarse sweep give w0 and k, and
* the real part at w0 gives the signed damping 1/Q. Three points fix the
* line, so 20 points a decade are enough and each code takes one short
* sweep. A sweep with no single peak inside it is not read.
  if job >= 2
    ac dec 20 50 100k
    set sweep = $curplot
    let done = 0
    let h = v(x1.ap) - v(x1.an)
    let gain = mag(h)
    let points = length(gain)
    let index = vector(points)
    let top = vecmax(gain)
    let ties = floor(mean(gain ge top) * points + 0.5)
    let peak = floor(mean((gain ge top) * index) * points + 0.5)
    if ties = 1 & peak >= 1 & peak <= points - 2
      let reciprocal = 1 / h
      let w = 2 * pi * real(frequency)
      let w_below = w[peak - 1]
      let w_above = w[peak + 1]
      let y_below = imag(reciprocal[peak - 1])
      let y_above = imag(reciprocal[peak + 1])
      let slope = (y_above * w_above - y_below * w_below) / (w_above^2 - w_below^2)
      let offset = y_below * w_below - slope * w_below^2
      if slope <> 0
        let w0_squared = -offset / slope
        if w0_squared > 0
          let w0 = sqrt(w0_squared)
          let side = peak + 1
          if w0 < w[peak]
            let side = peak - 1
          end
          let part = ln(w0 / w[peak]) / ln(w[side] / w[peak])
          let r_peak = real(reciprocal[peak])
          let r_side = real(reciprocal[side])
          let r0 = r_peak + (r_side - r_peak) * part
          let damping = r0 / (slope * w0)
          let done = 1 + 0 * damping
        end
      end
    end
    setplot $store
    let slot = job_f[job]
    let read = {$sweep}.done
    if read = 1
      let damping_table[slot] = {$sweep}.damping
      let measured_table[slot] = 1
    end
    destroy $sweep
  end
  let job = job + 1
end

* -----------------------------------------------------------------------------
* Figures
* -----------------------------------------------------------------------------

if biased = 1
  print code_1k code_8k code_q5
  if f0_1k > 0
    print f0_1k
  end
  if f0_8k > 0
    print f0_8k
  end
end

* A code passes when its phase falls through f0, and the least damping
* with its code is the margin against oscillation.
let measured = 0
let stable_codes = 0
let damping_least = 1e9
let code_worst = 0
let f = 1
repeat 31
  if measured_table[f] = 1
    let measured = measured + 1
    if damping_table[f] > 0
      let stable_codes = stable_codes + 1
    end
    if damping_table[f] < damping_least
      let damping_least = damping_table[f]
      let code_worst = f
    end
  end
  let f = f + 1
end

if measured < 31
  echo "error: the phase of node A was not read at every f0 code"
end
if biased = 1 & measured = 31
  let stable = 0
  if stable_codes = 31
    let stable = 1
  end
  print stable stable_codes damping_least code_worst
end
.endc
