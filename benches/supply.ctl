* =============================================================================
* supply.ctl    Supply current and tail headroom at the 8 kHz setting
* =============================================================================

* Runs after settings.ctl in the same session and takes its settings from
* the plot that settings.ctl left in $store. The testbench gives the
* temperature on the node temperature, in Celsius.

.control
setplot $store
let code_f = code_8k
let code_q = code_q5
if code_f > 0 & code_q >= 0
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
  let weights = vector(5)
  let weights[4] = floor(code_f / 16)
  let weights[3] = floor(code_f / 8) - 2 * floor(code_f / 16)
  let weights[2] = floor(code_f / 4) - 2 * floor(code_f / 8)
  let weights[1] = floor(code_f / 2) - 2 * floor(code_f / 4)
  let weights[0] = code_f - 2 * floor(code_f / 2)

  print code_f code_q
  op
  let idd_8k = -i(vdd)
  let ut = 8.617333e-5 * (v(temperature) + 273.15)

* Least drain voltage of the loop tails' weights that are on
  let drains = vector(10)
  let drains[0] = v(x1.xtail1.d0)
  let drains[1] = v(x1.xtail1.d1)
  let drains[2] = v(x1.xtail1.d2)
  let drains[3] = v(x1.xtail1.d3)
  let drains[4] = v(x1.xtail1.d4)
  let drains[5] = v(x1.xtail2.d0)
  let drains[6] = v(x1.xtail2.d1)
  let drains[7] = v(x1.xtail2.d2)
  let drains[8] = v(x1.xtail2.d3)
  let drains[9] = v(x1.xtail2.d4)
  let tail_vds = 10
  let index = 0
  repeat 10
    let weight = {$store}.weights[index - 5 * floor(index / 5)]
    if weight > 0 & drains[index] < tail_vds
      let tail_vds = drains[index]
    end
    let index = index + 1
  end
  let tail_headroom = tail_vds / ut

* Common-mode amplifier offsets of nodes A and B
  let cm_offset_a = (v(x1.ap) + v(x1.an)) / 2 - v(vcm)
  let cm_offset_b = (v(x1.bp) + v(x1.bn)) / 2 - v(vcm)
  print idd_8k tail_vds tail_headroom cm_offset_a cm_offset_b
else
  echo "supply: the settings search found no 8k setting or no Q of 5 code, so idd_8k and tail_headroom are not measured"
end
.endc
