* =============================================================================
* thd.ctl    Distortion and compression at f0 over the input amplitude
* =============================================================================

* Runs after settings.ctl in the same session and takes the 1 kHz and 8 kHz
* settings, the Q of 5 code and f0 from the plot that settings.ctl left in
* $store. f0 is taken from that plot's table, not measured again, because
* the search read it from the -3 dB points at the same codes.
*
* At each setting a sine at f0 of 10, 32, 100 and 320 mV differential peak
* runs for 14 cycles. The transient keeps a maximum step of 1/200 of a
* period, and linearize puts outp - outn on a grid of that step, so a DFT
* over exactly the last 4 cycles reads harmonics 1 to 9. THD is printed in
* percent and the gain at f0 as fundamental out over amplitude in, and f0
* is printed as the sources took it.
*
* level is the input peak for 1% THD, interpolated in log amplitude and log
* THD between the two amplitudes that bracket 1%. compression is the input
* peak where the gain at f0 has fallen 1 dB below its value at 10 mV.

.control
setplot $store
let amplitudes = vector(4)
let amplitudes[0] = 0.010
let amplitudes[1] = 0.032
let amplitudes[2] = 0.100
let amplitudes[3] = 0.320
let samples_per_period = 200

let setting = 0
repeat 2
  setplot $store
  if setting = 0
    set name = "1k"
    let code_f = code_1k
  else
    set name = "8k"
    let code_f = code_8k
  end
  let code_q = code_q5
  let ready = 1
  if code_f = 0
    echo "thd: the settings search found no $name setting, so level_$name and compression_$name are not measured"
    let ready = 0
  end
  if code_q < 0
    echo "thd: the settings search found no Q of 5 code, so level_$name and compression_$name are not measured"
    let ready = 0
  end
  if ready = 1
    let f0 = f0_table[16 * code_f + code_q]
    if f0 <= 0
      echo "thd: the settings search measured no f0 at the $name setting, so level_$name and compression_$name are not measured"
      let ready = 0
    end
  end

* -----------------------------------------------------------------------------
* Codes
* -----------------------------------------------------------------------------

  if ready = 1
    let code = code_f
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
    let code = code_q
    let bit3 = rail * floor(code / 8)
    let bit2 = rail * (floor(code / 4) - 2 * floor(code / 8))
    let bit1 = rail * (floor(code / 2) - 2 * floor(code / 4))
    let bit0 = rail * (code - 2 * floor(code / 2))
    alter vq3 dc = bit3
    alter vq2 dc = bit2
    alter vq1 dc = bit1
    alter vq0 dc = bit0

* The sources take f0 as text of six digits, so the DFT reads the same
* rounded value back to keep exactly 4 periods in its window.
    set frequency = "$&f0"
    let f0 = $frequency
    let period = 1 / f0
    let step = period / samples_per_period
    let from = 10 * period
    let stop = 14 * period
    set t_step = "$&step"
    set t_from = "$&from"
    set t_stop = "$&stop"
    let thd_table = vector(4) * 0
    let gain_table = vector(4) * 0
    let biased_table = vector(4) * 0

* -----------------------------------------------------------------------------
* Transient at each amplitude
* -----------------------------------------------------------------------------

    let run = 0
    repeat 4
      let half = amplitudes[run] / 2
      set plus = "$&half"
      let half = -half
      set minus = "$&half"
      alter @vinp[sin] = [ 0 $plus $frequency ]
      alter @vinn[sin] = [ 0 $minus $frequency ]
      tran $t_step $t_stop $t_from $t_step
      set wave = $curplot

* Output bias over the last 4 cycles
      let line_p = mean(v(outp))
      let line_n = mean(v(outn))
      let line_low = line_p
      if line_n < line_low
        let line_low = line_n
      end
      let biased = 0
      if line_low > 0.1 & abs(line_p - line_n) < 0.05
        let biased = 1
      end

* DFT window
      let out = v(outp) - v(outn)
      linearize out
      set grid = $curplot
      let start = time[0]
      let window = time lt (start + 4 * {$store}.period - {$store}.step / 2)
      let count = mean(window) * length(window)
      let angle = 2 * pi * {$store}.f0 * (time - start)

* Harmonics 1 to 9
      let harmonic = 1
      let fundamental = 0
      let power = 0
      repeat 9
        let real = mean(window * out * cos(harmonic * angle)) * length(out) * 2 / count
        let imaginary = mean(window * out * sin(harmonic * angle)) * length(out) * 2 / count
        let magnitude = sqrt(real * real + imaginary * imaginary)
        if harmonic = 1
          let fundamental = magnitude
        else
          let power = power + magnitude * magnitude
        end
        let harmonic = harmonic + 1
      end
      let thd = 0
      if fundamental > 0
        let thd = 100 * sqrt(power) / fundamental
      end

      setplot $store
      let thd_table[run] = {$grid}.thd
      let gain_table[run] = {$grid}.fundamental / amplitudes[run]
      let biased_table[run] = {$wave}.biased
      destroy $grid
      destroy $wave
      let run = run + 1
    end
    alter @vinp[sin] = [ 0 0 $frequency ]
    alter @vinn[sin] = [ 0 0 $frequency ]

* -----------------------------------------------------------------------------
* Checks
* -----------------------------------------------------------------------------

* A gain at f0 below 0.05 means that the output does not carry the
* filter's signal, and its THD would be noise over noise.
    if mean(biased_table) < 1
      echo "error: the outputs outp and outn are not biased near the common mode at the $name setting"
      let ready = 0
    end
    if gain_table[0] < 0.05
      echo "error: the gain at f0 is below 0.05 at 10 mV at the $name setting"
      let ready = 0
    end
  end

* -----------------------------------------------------------------------------
* Figures
* -----------------------------------------------------------------------------

  if ready = 1
    let thd_10mv_$name = thd_table[0]
    let thd_32mv_$name = thd_table[1]
    let thd_100mv_$name = thd_table[2]
    let thd_320mv_$name = thd_table[3]
    let gain_10mv_$name = gain_table[0]
    let gain_32mv_$name = gain_table[1]
    let gain_100mv_$name = gain_table[2]
    let gain_320mv_$name = gain_table[3]
    let f0_$name = f0
    print f0_$name
    print thd_10mv_$name thd_32mv_$name thd_100mv_$name thd_320mv_$name
    print gain_10mv_$name gain_32mv_$name gain_100mv_$name gain_320mv_$name

* 1% THD level. Past 1% already at 10 mV, the level is extrapolated below
* 10 mV along the slope of the first two amplitudes, or along the square
* law of a third harmonic where that slope does not rise.
    let tiny = 1e-9
    let level = amplitudes[3]
    let found = 0
    if thd_table[0] >= 1
      let slope = ln((thd_table[1] + tiny) / thd_table[0]) / ln(amplitudes[1] / amplitudes[0])
      if slope <= 0.1
        let slope = 2
      end
      let level = amplitudes[0] * exp(ln(1 / thd_table[0]) / slope)
      let found = 1
    end
    let run = 1
    repeat 3
      if found = 0 & thd_table[run] >= 1
        let below = ln(thd_table[run - 1] + tiny)
        let above = ln(thd_table[run])
        let share = (0 - below) / (above - below)
        let level = amplitudes[run - 1] * exp(share * ln(amplitudes[run] / amplitudes[run - 1]))
        let found = 1
      end
      let run = run + 1
    end
    if found = 0
      echo "thd: THD stays below 1% up to 320 mV at the $name setting, so level_$name is a lower bound"
    end
    let level_$name = level
    print level_$name

* 1 dB compression level. The loss 1 - gain / gain at 10 mV of a
* compressing stage grows about as the square of the amplitude, so it is
* interpolated in log loss and log amplitude, and in the first interval,
* where the loss at 10 mV is zero by its definition, as A^2 - (10 mV)^2.
    let target = 1 - 10 ^ (-1 / 20)
    let losses = 1 - gain_table / gain_table[0]
    let compression = amplitudes[3]
    let found = 0
    if losses[1] >= target
      let share = target / losses[1]
      let compression = sqrt(amplitudes[0] ^ 2 + share * (amplitudes[1] ^ 2 - amplitudes[0] ^ 2))
      let found = 1
    end
    let run = 2
    repeat 2
      if found = 0 & losses[run] >= target
        let below = losses[run - 1]
        if below < tiny
          let below = tiny
        end
        let below = ln(below)
        let above = ln(losses[run])
        let share = (ln(target) - below) / (above - below)
        let compression = amplitudes[run - 1] * exp(share * ln(amplitudes[run] / amplitudes[run - 1]))
        let found = 1
      end
      let run = run + 1
    end
    if found = 0
      echo "thd: the gain at f0 falls less than 1 dB up to 320 mV at the $name setting, so compression_$name is a lower bound"
    end
    let compression_$name = compression
    print compression_$name
  end
  let setting = setting + 1
end
.endc
