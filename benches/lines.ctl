* =============================================================================
* lines.ctl    Line common mode, load and tail voltages
* =============================================================================

* The testbench has no temperature node, so this source gives the
* simulator's temperature in Celsius, from which UT is taken.
Btemperature temperature 0 v = temper

.control
set noaskquit
op
let supply = v(vdd)
set rail = "$&supply"
let celsius = v(temperature)
set celsius = "$&celsius"

setplot new
set store = $curplot
let rail = $rail
let temperature = $celsius
let ut = 8.617333e-5 * (temperature + 273.15)
let codes_f = vector(4)
let codes_q = vector(4)
let codes_f[0] = 1
let codes_f[1] = 1
let codes_f[2] = 31
let codes_f[3] = 31
let codes_q[0] = 15
let codes_q[1] = 0
let codes_q[2] = 15
let codes_q[3] = 0
let cm_offset = 0
let load_vsd = 10
let tail_vds = 10
let ref_vds = 10

* -----------------------------------------------------------------------------
* Operating point at each pair of codes
* -----------------------------------------------------------------------------

let point = 0
repeat 4
  let code_f = codes_f[point]
  let code_q = codes_q[point]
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

  op
  set bias = $curplot
  let cm_a = (v(x1.ap) + v(x1.an)) / 2 - v(vcm)
  let cm_b = (v(x1.bp) + v(x1.bn)) / 2 - v(vcm)

* Least source-drain voltage of the four PMOS loads
  let vsd = v(vdd) - v(x1.ap)
  if v(vdd) - v(x1.an) < vsd
    let vsd = v(vdd) - v(x1.an)
  end
  if v(vdd) - v(x1.bp) < vsd
    let vsd = v(vdd) - v(x1.bp)
  end
  if v(vdd) - v(x1.bn) < vsd
    let vsd = v(vdd) - v(x1.bn)
  end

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
  let vds = 10
  let on = 0
  let index = 0
  repeat 10
    let weight = {$store}.weights[index - 5 * floor(index / 5)]
    if weight > 0
      let on = on + 1
      if drains[index] < vds
        let vds = drains[index]
      end
    end
    let index = index + 1
  end
  if on = 0
    echo "error: no loop-tail weight is on"
  end

* Least drain-source voltage of the reference's K device and PMOS mirror
* outputs. The replica loop devices over the gate-line diodes are left out,
* because their drains sit on the gate lines, a few tens of mV above their
* sources.
  let stack = vector(5)
  let stack[0] = v(x1.xreference.n2) - v(x1.xreference.ns)
  let stack[1] = v(vdd) - v(x1.xreference.n1)
  let stack[2] = v(vdd) - v(x1.gate)
  let stack[3] = v(vdd) - v(x1.gatex)
  let stack[4] = v(vdd) - v(vcm)
  let stack_vds = 10
  let index = 0
  repeat 5
    if stack[index] < stack_vds
      let stack_vds = stack[index]
    end
    let index = index + 1
  end

* Figures of this point, named by its codes
  setplot $store
  let point_cm_a = {$bias}.cm_a
  let point_cm_b = {$bias}.cm_b
  let point_vsd = {$bias}.vsd
  let point_vds = {$bias}.vds
  let point_ref = {$bias}.stack_vds
  destroy $bias
  set code_f = "$&code_f"
  set code_q = "$&code_q"
  set suffix = f{$code_f}_q{$code_q}
  let cm_a_{$suffix} = point_cm_a
  let cm_b_{$suffix} = point_cm_b
  let load_vsd_{$suffix} = point_vsd
  let tail_vds_{$suffix} = point_vds
  let tail_ut_{$suffix} = point_vds / ut
  print cm_a_{$suffix} cm_b_{$suffix} load_vsd_{$suffix} tail_vds_{$suffix} tail_ut_{$suffix}

  if abs(point_cm_a) > abs(cm_offset)
    let cm_offset = point_cm_a
  end
  if abs(point_cm_b) > abs(cm_offset)
    let cm_offset = point_cm_b
  end
  if point_vsd < load_vsd
    let load_vsd = point_vsd
  end
  if point_vds < tail_vds
    let tail_vds = point_vds
  end
  if point_ref < ref_vds
    let ref_vds = point_ref
  end
  let point = point + 1
end

* -----------------------------------------------------------------------------
* Figures
* -----------------------------------------------------------------------------

let tail_headroom = tail_vds / ut
let ref_headroom = ref_vds / ut
print temperature ut
print cm_offset load_vsd tail_vds tail_headroom ref_vds ref_headroom
.endc
