* =============================================================================
* noise.ctl    Input-referred noise over the -3 dB band
* =============================================================================

* Runs after settings.ctl in the same session and takes the 1 kHz and 8 kHz
* settings and the Q of 5 code from the plot that settings.ctl left in
* $store.
* At each setting the output noise density of outp - outn is divided by
* the differential gain at the same frequencies and integrated over the
* -3 dB band. The figures are in V rms.

.control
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
    echo "noise: the settings search found no $name setting, so vin_$name is not measured"
    let ready = 0
  end
  if code_q < 0
    echo "noise: the settings search found no Q of 5 code, so vin_$name is not measured"
    let ready = 0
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

* Output bias at the setting
    op
    set point = $curplot
    let out_low = v(outp)
    if v(outn) < out_low
      let out_low = v(outn)
    end
    let biased = 0
    if out_low > 0.1 & abs(v(outp) - v(outn)) < 0.05
      let biased = 1
    end
    setplot $store
    let ready = {$point}.biased
    destroy $point
    if ready = 0
      echo "error: the outputs outp and outn are not biased near the common mode at the $name setting"
    end
  end

* -----------------------------------------------------------------------------
* Band edges
* -----------------------------------------------------------------------------

  if ready = 1
    ac dec 20 50 100k
    set sweep = $curplot
    let gain = mag((v(outp) - v(outn)) / (v(inp) - v(inn)))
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
    let gain = mag((v(outp) - v(outn)) / (v(inp) - v(inn)))
    meas ac gain_peak max gain
    let gain_edge = gain_peak / sqrt(2)
    meas ac f_lower when gain = gain_edge cross = 1
    meas ac f_upper when gain = gain_edge cross = 2
    setplot $store
    let f_lower = {$sweep}.f_lower
    let f_upper = {$sweep}.f_upper
    destroy $sweep
    set band_low = "$&f_lower"
    set band_high = "$&f_upper"

* -----------------------------------------------------------------------------
* Gain and noise on one grid
* -----------------------------------------------------------------------------

    ac dec 1000 $band_low $band_high
    set sweep = $curplot
    let gain_square = mag((v(outp) - v(outn)) / (v(inp) - v(inn)))^2
    let count = length(frequency)

* The noise run leaves its totals as the current plot and its spectrum as
* the plot before it.
    noise v(outp, outn) vinp dec 1000 $band_low $band_high
    set totals = $curplot
    setplot previous
    set spectrum = $curplot

    let count = length(frequency)
    let sweep_count = {$sweep}.count
    let shared = 0
    if count = sweep_count & count > 1
      let offset = vecmax(abs(frequency - real({$sweep}.frequency)) / frequency)
      if offset < 1e-9
        let shared = 1
      end
    end

* Every point must hold a positive, finite density. A device with negative
* noise makes the spectrum nan, and nan fails every comparison, as
* infinity fails value - value = 0.
    let density = onoise_spectrum^2 / {$sweep}.gain_square
    let good = 0
    let index = 0
    while index < count
      let value = density[index]
      if value > 0 & value - value = 0
        let good = good + 1
      end
      let index = index + 1
    end

* Trapezoids between the points, and the band's ends beyond the first and
* last points at those points' densities
    let last = count - 1
    let before = last - 1
    let steps = frequency[1,last] - frequency[0,before]
    let input_area = mean((density[1,last] + density[0,before]) * steps) * last / 2
    let input_area = input_area + density[0] * (frequency[0] - {$store}.f_lower)
    let input_area = input_area + density[last] * ({$store}.f_upper - frequency[last])
    let output_power = onoise_spectrum^2
    let output_area = mean((output_power[1,last] + output_power[0,before]) * steps) * last / 2
    let output_area = output_area + output_power[0] * (frequency[0] - {$store}.f_lower)
    let output_area = output_area + output_power[last] * ({$store}.f_upper - frequency[last])

    setplot $store
    let shared = {$spectrum}.shared
    let good = {$spectrum}.good
    let count = {$spectrum}.count
    let ready = 0
    if shared = 0
      echo "error: the noise and AC runs at the $name setting are not on the same frequencies"
    end
    if shared = 1 & good = count
      let ready = 1
    end
    if shared = 1 & good < count
      echo "error: the noise spectrum at the $name setting is nan or not positive at some points"
    end
    let vin = sqrt({$spectrum}.input_area)
    let onoise = sqrt({$spectrum}.output_area)
    destroy $sweep $spectrum $totals
  end

* -----------------------------------------------------------------------------
* Figures
* -----------------------------------------------------------------------------

  if ready = 1
    if vin > 0 & vin - vin = 0 & onoise > 0 & onoise - onoise = 0
      let f_lower_$name = f_lower
      let f_upper_$name = f_upper
      let onoise_$name = onoise
      let vin_$name = vin
      print f_lower_$name f_upper_$name onoise_$name vin_$name
    else
      echo "error: the integrated noise at the $name setting is not a positive number"
    end
  end
  let setting = setting + 1
end
.endc
