* =============================================================================
* cmloop.ctl    Common-mode loop gain of nodes A and B
* =============================================================================

* benches/cmloop.tcl breaks the loop of node N (a or b) inside its copy of
* the cell: vcmloop_N lies in series between the amplifier's output pgN and
* the loads' gates pgN_load, and icmloop_N drives pgN. Each loop is run
* twice, with the voltage and then the current injection, and the loop gain
* of the double injection is written to loop_N_F_Q.txt in the working
* folder for f0 code F and Q code Q.

.control
set noaskquit
set wr_singlescale
set wr_vecnames
op
let supply = v(vdd)
set rail = "$&supply"

setplot new
set store = $curplot
let rail = $rail
let f_codes = vector(2)
let f_codes[0] = 1
let f_codes[1] = 31
let q_codes = vector(2)
let q_codes[0] = 15
let q_codes[1] = 0

let job = 0
repeat 4
  let pair = floor(job / 2)
  let fcode = f_codes[pair]
  let qcode = q_codes[job - 2 * pair]
  let code = fcode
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
  let code = qcode
  let bit3 = rail * floor(code / 8)
  let bit2 = rail * (floor(code / 4) - 2 * floor(code / 8))
  let bit1 = rail * (floor(code / 2) - 2 * floor(code / 4))
  let bit0 = rail * (code - 2 * floor(code / 2))
  alter vq3 dc = bit3
  alter vq2 dc = bit2
  alter vq1 dc = bit1
  alter vq0 dc = bit0

* Line common mode of both nodes
  op
  set point = $curplot
  let offset_a = (v(x1.ap) + v(x1.an)) / 2 - v(vcm)
  let offset_b = (v(x1.bp) + v(x1.bn)) / 2 - v(vcm)
  if abs(offset_a) > 0.1 | abs(offset_b) > 0.1
    echo "error: the lines of a node lie more than 0.1 V from vcm"
  end
  setplot $store
  destroy $point

* Double injection of each loop
  foreach node a b
    set name = loop_{$node}_{$&fcode}_{$&qcode}.txt
    alter @v.x1.vcmloop_{$node}[acmag] = 1
    ac dec 50 1m 100meg
    set voltage_run = $curplot
    let tv = -v(x1.pg{$node}) / v(x1.pg{$node}_load)

    alter @v.x1.vcmloop_{$node}[acmag] = 0
    alter @i.x1.icmloop_{$node}[acmag] = 1
    ac dec 50 1m 100meg
    set current_run = $curplot
    let forward = -i(v.x1.vcmloop_{$node})
    let ti = (1 - forward) / forward
    let tv = {$voltage_run}.tv
    let t = (tv * ti - 1) / (tv + ti + 2)
    wrdata $name t
    alter @i.x1.icmloop_{$node}[acmag] = 0

    setplot $store
    destroy $voltage_run
    destroy $current_run
  end
  let job = job + 1
end
.endc
