* bootstrapped sampling switch
.param itest=20u

* supply and controls, 20 ns tracking in every 100 ns
vsupply supply 0 {vdd}
rsupply supply vdd 1
xvddcap vdd 0 vddcap
vsamp sampsource 0 pulse(0 {vdd} 80n 200p 200p 19.8n 100n)
vsampb sampbsource 0 pulse({vdd} 0 80n 200p 200p 19.8n 100n)
vpd pdsource 0 pwl(0 0 1640n 0 1641n {vdd} 1840n {vdd} 1841n 0)
rsamp sampsource samp 100
rsampb sampbsource sampb 100
rpd pdsource pd 100

* input: eleven levels for the on resistance, then full-scale steps, droop cases and power-down
vin insource 0 pwl(0n 0 140n 0 141n 1 240n 1 241n 0.1 340n 0.1 341n 0.9 440n 0.9 441n 0.2
+ 540n 0.2 541n 0.8 640n 0.8 641n 0.3 740n 0.3 741n 0.7 840n 0.7 841n 0.4 940n 0.4 941n 0.6
+ 1040n 0.6 1041n 0.5 1140n 0.5 1141n 0 1240n 0 1241n 1 1301n 1 1302n 0 1401n 0 1402n 1
+ 1440n 1 1441n 0.5 1501n 0.5 1502n 0 1540n 0 1541n 0.5 1601n 0.5 1602n 1 1640n 1 1641n 0
+ 1740n 0 1741n 1 1840n 1 1841n 0)
rin insource vin 50

* switch, top plate and wiring estimate
x1 vin vout samp sampb pd vdd 0 bootsw
carray vout 0 1.1p
cwire vout 0 10f

* test current drawn from the top plate late in each of the first eleven windows
itest vout 0 pwl(0n 0 85n 0 85.2n {itest} 93n {itest} 93.2n 0 185n 0 185.2n {itest} 193n {itest}
+ 193.2n 0 285n 0 285.2n {itest} 293n {itest} 293.2n 0 385n 0 385.2n {itest} 393n {itest} 393.2n 0
+ 485n 0 485.2n {itest} 493n {itest} 493.2n 0 585n 0 585.2n {itest} 593n {itest} 593.2n 0
+ 685n 0 685.2n {itest} 693n {itest} 693.2n 0 785n 0 785.2n {itest} 793n {itest} 793.2n 0
+ 885n 0 885.2n {itest} 893n {itest} 893.2n 0 985n 0 985.2n {itest} 993n {itest} 993.2n 0
+ 1085n 0 1085.2n {itest} 1093n {itest} 1093.2n 0)

.control
save v(vin) v(vout) v(insource) v(vdd) v(samp) v(sampb) v(pd) i(vsupply)
+ v(x1.gate) v(x1.top) v(x1.bottom) v(x1.anchor) v(x1.control) v(x1.link) v(x1.discharge) v(x1.sense) v(x1.pdb) v(x1.hold)
tran 0.1n 1910n 0 0.1n
define larger(a, b) 0.5*(a + b + abs(a - b))

* stress, every device of the cell, on the simulator's own time points
let vgs = abs(v(x1.gate) - v(vout))
let vgd = abs(v(x1.gate) - v(vin))
let vds = abs(v(vin) - v(vout))

let vgs = larger(vgs, abs(v(x1.gate) - v(vdd)))
let vgd = larger(vgd, abs(v(x1.gate) - v(x1.top)))
let vds = larger(vds, abs(v(x1.top) - v(vdd)))

let vgs = larger(vgs, abs(v(x1.anchor)))
let vgd = larger(vgd, abs(v(x1.anchor) - v(x1.bottom)))
let vds = larger(vds, abs(v(x1.bottom)))
let vgs = larger(vgs, abs(v(pd)))
let vgd = larger(vgd, abs(v(pd) - v(x1.bottom)))

let vgs = larger(vgs, abs(v(x1.control) - v(x1.top)))
let vgd = larger(vgd, abs(v(x1.control) - v(x1.gate)))
let vds = larger(vds, abs(v(x1.top) - v(x1.gate)))
let vgs = larger(vgs, abs(v(x1.gate) - v(x1.bottom)))
let vds = larger(vds, abs(v(vin) - v(x1.bottom)))
let vgd = larger(vgd, abs(v(x1.gate) - v(x1.control)))
let vds = larger(vds, abs(v(x1.control) - v(x1.bottom)))
let vgs = larger(vgs, abs(v(samp) - v(x1.link)))
let vgd = larger(vgd, abs(v(samp) - v(x1.control)))
let vds = larger(vds, abs(v(x1.control) - v(x1.link)))
let vgs = larger(vgs, abs(v(x1.pdb) - v(x1.bottom)))
let vgd = larger(vgd, abs(v(x1.pdb) - v(x1.link)))
let vds = larger(vds, abs(v(x1.link) - v(x1.bottom)))
let vgs = larger(vgs, abs(v(samp) - v(vdd)))
let vds = larger(vds, abs(v(x1.control) - v(vdd)))
let vgs = larger(vgs, abs(v(x1.pdb) - v(vdd)))
let vgd = larger(vgd, abs(v(x1.pdb) - v(x1.control)))

let vgs = larger(vgs, abs(v(vdd) - v(x1.discharge)))
let vgd = larger(vgd, abs(v(vdd) - v(x1.gate)))
let vds = larger(vds, abs(v(x1.gate) - v(x1.discharge)))
let vgs = larger(vgs, abs(v(x1.hold)))
let vgd = larger(vgd, abs(v(x1.hold) - v(x1.discharge)))
let vds = larger(vds, abs(v(x1.discharge)))
let vgd = larger(vgd, abs(v(pd) - v(x1.discharge)))

let vgd = larger(vgd, abs(v(samp) - v(x1.anchor)))
let vds = larger(vds, abs(v(x1.anchor) - v(vdd)))
let vgs = larger(vgs, abs(v(x1.discharge) - v(x1.sense)))
let vgd = larger(vgd, abs(v(x1.discharge) - v(x1.anchor)))
let vds = larger(vds, abs(v(x1.anchor) - v(x1.sense)))
let vgs = larger(vgs, abs(v(samp)))
let vgd = larger(vgd, abs(v(samp) - v(x1.sense)))
let vds = larger(vds, abs(v(x1.sense)))

let vgd = larger(vgd, abs(v(samp) - v(x1.hold)))
let vds = larger(vds, abs(v(x1.hold) - v(vdd)))
let vds = larger(vds, abs(v(x1.hold)))

let vgs = larger(vgs, abs(v(pd) - v(vdd)))
let vgd = larger(vgd, abs(v(pd) - v(x1.pdb)))
let vds = larger(vds, abs(v(x1.pdb) - v(vdd)))
let vds = larger(vds, abs(v(x1.pdb)))

let peak = vecmax(vgs)
set vgsmax = "$&peak"
let peak = vecmax(vgd)
set vgdmax = "$&peak"
let peak = vecmax(vds)
set vdsmax = "$&peak"
let peak = vecmax(v(x1.gate) - v(vin))
set switchvgs = "$&peak"
let peak = vecmax(v(x1.gate) - v(x1.discharge))
set cascodevds = "$&peak"

linearize
define at(wave, moment) wave[floor(moment*1e10 + 0.5)]

* on resistance at each level
let ronmax = 0
let k = 0
while k < 11
  let moment = 92.8e-9 + k*100e-9
  let vpin = at(v(vin), moment)
  let vtop = at(v(vout), moment)
  let level = at(v(insource), moment)
  let ron = (vpin - vtop)/20u
  echo "on resistance $&ron ohm at $&level V"
  let ronmax = larger(ronmax, ron)
  if k = 0
    let ron0 = ron
  end
  if k = 10
    let ron05 = ron
  end
  if k = 1
    let ron10 = ron
  end
  let k = k + 1
end

* settling error at the end of the full-scale windows
let up = at(v(vout), 1299.8e-9)
let down = at(v(vout), 1399.8e-9)
let mid = at(v(vout), 1499.8e-9)
let settle = larger(abs(up - 1), larger(abs(down), abs(mid - 0.5)))*1e6

* droop from 3 ns to 25 ns after sampling, the input moved to the far rail at 1 ns
let a1 = at(v(vout), 1303e-9)
let b1 = at(v(vout), 1325e-9)
let a2 = at(v(vout), 1403e-9)
let b2 = at(v(vout), 1425e-9)
let a3 = at(v(vout), 1503e-9)
let b3 = at(v(vout), 1525e-9)
let a4 = at(v(vout), 1603e-9)
let b4 = at(v(vout), 1625e-9)
let droop = larger(larger(abs(b1 - a1), abs(b2 - a2)), larger(abs(b3 - a3), abs(b4 - a4)))*1e3

* pedestal left by the switch opening, before the input moves
let pedestalhigh = (at(v(vout), 1300.9e-9) - up)*1e3
let pedestallow = (at(v(vout), 1400.9e-9) - down)*1e3

* power-down over two sampling pulses, then the first window after it
let pdstart = at(v(vout), 1640e-9)
let pdend = at(v(vout), 1839e-9)
let boost = at(v(x1.top), 1839e-9) - at(v(x1.bottom), 1839e-9)
let wake = at(v(vout), 1899.8e-9)
let pdmove = abs(pdend - pdstart)*1e3
let wakeerror = abs(wake)*1e6

* supply current over the windows without test current
let supply = i(vsupply)
let current = -mean(supply[11000,16000])*1e6

echo "ron_max_ohm = $&ronmax"
echo "ron_vin0_ohm = $&ron0"
echo "ron_vin05_ohm = $&ron05"
echo "ron_vin1_ohm = $&ron10"
echo "settle_uv = $&settle"
echo "pedestal_vin1_mv = $&pedestalhigh"
echo "pedestal_vin0_mv = $&pedestallow"
echo "droop_mv = $&droop"
echo "pd_move_mv = $&pdmove"
echo "pd_boost_v = $&boost"
echo "wake_error_uv = $&wakeerror"
echo "vgs_max_v = $vgsmax"
echo "vgd_max_v = $vgdmax"
echo "vds_max_v = $vdsmax"
echo "switch_vgs_v = $switchvgs"
echo "cascode_vds_v = $cascodevds"
echo "i_vdd_ua = $&current"
.endc
.end
