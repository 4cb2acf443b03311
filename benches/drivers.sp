* settling of the drivers of bits 7 to 1 on both arrays within the decision slot

* ideal references, so the figures are the drivers' own; the reference bench covers their
* recovery
vsupply vdd 0 {vdd}
vrefp vrefp 0 {vref}
vrefn vrefn 0 0
vhalf half 0 {vdd/2}
vslot slot 0 {slot_ns}

* decision 1 of bit k at 5 + 10*(7 - k) ns
vdecide7 decide7 0 pulse(0 {vdd} 5n 100p 100p 100n 200n)
vdecide6 decide6 0 pulse(0 {vdd} 15n 100p 100p 100n 200n)
vdecide5 decide5 0 pulse(0 {vdd} 25n 100p 100p 100n 200n)
vdecide4 decide4 0 pulse(0 {vdd} 35n 100p 100p 100n 200n)
vdecide3 decide3 0 pulse(0 {vdd} 45n 100p 100p 100n 200n)
vdecide2 decide2 0 pulse(0 {vdd} 55n 100p 100p 100n 200n)
vdecide1 decide1 0 pulse(0 {vdd} 65n 100p 100p 100n 200n)

* kit inverters stand in for the slice's latch outputs: lp falls, then lpb rises
xlp7 lp7 decide7 vdd 0 sg13g2_inv_1
xlp6 lp6 decide6 vdd 0 sg13g2_inv_1
xlp5 lp5 decide5 vdd 0 sg13g2_inv_1
xlp4 lp4 decide4 vdd 0 sg13g2_inv_1
xlp3 lp3 decide3 vdd 0 sg13g2_inv_1
xlp2 lp2 decide2 vdd 0 sg13g2_inv_1
xlp1 lp1 decide1 vdd 0 sg13g2_inv_1
xlpb7 lpb7 lp7 vdd 0 sg13g2_inv_1
xlpb6 lpb6 lp6 vdd 0 sg13g2_inv_1
xlpb5 lpb5 lp5 vdd 0 sg13g2_inv_1
xlpb4 lpb4 lp4 vdd 0 sg13g2_inv_1
xlpb3 lpb3 lp3 vdd 0 sg13g2_inv_1
xlpb2 lpb2 lp2 vdd 0 sg13g2_inv_1
xlpb1 lpb1 lp1 vdd 0 sg13g2_inv_1
clp7 lp7 0 5f
clp6 lp6 0 5f
clp5 lp5 0 5f
clp4 lp4 0 5f
clp3 lp3 0 5f
clp2 lp2 0 5f
clp1 lp1 0 5f
clpb7 lpb7 0 5f
clpb6 lpb6 0 5f
clpb5 lpb5 0 5f
clpb4 lpb4 0 5f
clpb3 lpb3 0 5f
clpb2 lpb2 0 5f
clpb1 lpb1 0 5f

* drivers as in the converter; ln stays high and lnb low
xdp7p lpb7 pp7 vrefp vrefn vdd 0 drvmid
xdp7n vdd pn7 vrefp vrefn vdd 0 drvmid
xdp6p lpb6 pp6 vrefp vrefn vdd 0 drvlow
xdp6n vdd pn6 vrefp vrefn vdd 0 drvlow
xdp5p lpb5 pp5 vrefp vrefn vdd 0 drvlow
xdp5n vdd pn5 vrefp vrefn vdd 0 drvlow
xdp4p lpb4 pp4 vrefp vrefn vdd 0 drvlow
xdp4n vdd pn4 vrefp vrefn vdd 0 drvlow
xdp3p lpb3 pp3 vrefp vrefn vdd 0 drvlow
xdp3n vdd pn3 vrefp vrefn vdd 0 drvlow
xdp2p lpb2 pp2 vrefp vrefn vdd 0 drvlow
xdp2n vdd pn2 vrefp vrefn vdd 0 drvlow
xdp1p lpb1 pp1 vrefp vrefn vdd 0 drvlow
xdn7p 0 np7 vrefp vrefn vdd 0 drvmid
xdn7n lp7 nn7 vrefp vrefn vdd 0 drvmid
xdn6p 0 np6 vrefp vrefn vdd 0 drvlow
xdn6n lp6 nn6 vrefp vrefn vdd 0 drvlow
xdn5p 0 np5 vrefp vrefn vdd 0 drvlow
xdn5n lp5 nn5 vrefp vrefn vdd 0 drvlow
xdn4p 0 np4 vrefp vrefn vdd 0 drvlow
xdn4n lp4 nn4 vrefp vrefn vdd 0 drvlow
xdn3p 0 np3 vrefp vrefn vdd 0 drvlow
xdn3n lp3 nn3 vrefp vrefn vdd 0 drvlow
xdn2p 0 np2 vrefp vrefn vdd 0 drvlow
xdn2n lp2 nn2 vrefp vrefn vdd 0 drvlow
xdn1p 0 np1 vrefp vrefn vdd 0 drvlow

* both arrays, with bits 9 and 8 at their reset levels as their held drivers leave them
xdacp topp vrefp vrefn vrefp vrefn pp7 pn7 pp6 pn6 pp5 pn5 pp4 pn4 pp3 pn3 pp2 pn2 pp1 vrefn cdac
xdacn topn vrefp vrefn vrefp vrefn np7 nn7 np6 nn6 np5 nn5 np4 nn4 np3 nn3 np2 nn2 np1 vrefn cdac

* wire loads of the converter
cwtopp topp 0 6f
cwtopn topn 0 6f
cwp7p pp7 0 11f
cwp7n pn7 0 11f
cwp6p pp6 0 6f
cwp6n pn6 0 6f
cwp5p pp5 0 4f
cwp5n pn5 0 4f
cwp4p pp4 0 3f
cwp4n pn4 0 3f
cwp3p pp3 0 2f
cwp3n pn3 0 2f
cwp2p pp2 0 2f
cwp2n pn2 0 2f
cwp1p pp1 0 2f
cwn7p np7 0 11f
cwn7n nn7 0 11f
cwn6p np6 0 6f
cwn6n nn6 0 6f
cwn5p np5 0 4f
cwn5n nn5 0 4f
cwn4p np4 0 3f
cwn4n nn4 0 3f
cwn3p np3 0 2f
cwn3n nn3 0 2f
cwn2p np2 0 2f
cwn2n nn2 0 2f
cwn1p np1 0 2f

* the top plates float, as after the sampling switches open
.ic v(topp)={vcm} v(topn)={vcm}

.control
op
set half = $&v(half)
set reference = $&v(vrefp)
set slot = $&v(slot)

tran 2p 75n 0 10p
let lsb = 1.953125m
let difference = v(topp) - v(topn)
let worst = 0

* each bit from the fall of lp, its first latch output, to the slot's end; the differential
* top plate 9 ns after the edge is taken as settled, since the next bit moves it at 10 ns
foreach bit 7 6 5 4 3 2 1
  meas tran edge when v(lp$bit)=$half fall=1
  let slotend = edge + $slot*1n
  let settletime = edge + 9n
  meas tran settled find difference at=settletime
  meas tran atslot find difference at=slotend
  meas tran pulled find v(pp$bit) at=slotend
  let top = abs(atslot - settled)/lsb
  let bottom = abs(pulled)
  if $bit > 1
    meas tran raised find v(nn$bit) at=slotend
    let bottom = max(bottom, abs($reference - raised))
  end
  let bottom = 1e3*bottom

  * last time that the top plate is more than 0.01 LSB away from its settled level
  let error = abs(difference - settled)/lsb
  meas tran leaves when error=0.01 fall=last from=$&edge to=$&settletime
  let settle = 1e9*(leaves - edge)

  echo "top_lsb_bit$bit = $&top"
  echo "bottom_mv_bit$bit = $&bottom"
  echo "settle_ns_bit$bit = $&settle"
  let worst = max(worst, top)
end
echo "top_lsb = $&worst"
.endc

.end
