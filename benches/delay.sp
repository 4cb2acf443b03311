* logic delay of the two most significant slices, drivers and dac arrays as loads

* supplies and references
vsupply vddsource 0 {vdd}
rsupply vddsource vdd 1
xvddcap vdd 0 vddcap
vrefp vrefpsource 0 dc {vref} ac 1
rrefp vrefpsource vrefpwire 20
lrefp vrefpwire vrefp 1n
vrefn vrefnsource 0 dc 0 ac 1
rrefn vrefnsource vrefnwire 20
lrefn vrefnwire vrefn 1n
xrefcap vrefp vrefn refcap
vhalf half 0 {vdd/2}

* clock, enable and power-down
* en is taken in at the 3 ns fall, the one whole sampling window runs from 6 to 9 ns,
* and the conversion starts at the 9 ns fall, so the bench spends no time on a full period
vclk clksource 0 pwl(0 {vdd} 3n {vdd} 3.2n 0 6n 0 6.2n {vdd} 9n {vdd} 9.2n 0)
rclk clksource clk 50
ven ensource 0 {vdd}
ren ensource en 50
vpd pdsource 0 pwl(0 {vdd} 1n {vdd} 1.2n 0)
rpd pdsource pd 50

* done0 is left low because slice 0 never converts here
xhead clk en pd wait 0 samp sampb rst start clkc done vdd 0 head
csamp samp 0 60f
csampb sampb 0 60f
cdone done 0 5f

* the slices' buses are in their drawn cell, so cp and cn carry only the hop from the comparator
xcmp topp topn clkc cp cn idle vdd 0 cmp
ccp cp 0 2f
ccn cn 0 2f

* slices 9 and 8
xs9 cp cn idle start eno9 rst wait lp9 ln9 lpb9 lnb9 d9 vdd 0 slice
xs8 cp cn idle eno9 eno8 rst wait lp8 ln8 lpb8 lnb8 d8 vdd 0 slice
cd9 d9 0 23f
cd8 d8 0 23f
cwait wait 0 3f

* slices 7 to 0 never arm and stand in as the load on cp, cn, wait and rst
xs7 cp cn idle 0 eno7 rst wait lp7 ln7 lpb7 lnb7 d7 vdd 0 slice
xs6 cp cn idle 0 eno6 rst wait lp6 ln6 lpb6 lnb6 d6 vdd 0 slice
xs5 cp cn idle 0 eno5 rst wait lp5 ln5 lpb5 lnb5 d5 vdd 0 slice
xs4 cp cn idle 0 eno4 rst wait lp4 ln4 lpb4 lnb4 d4 vdd 0 slice
xs3 cp cn idle 0 eno3 rst wait lp3 ln3 lpb3 lnb3 d3 vdd 0 slice
xs2 cp cn idle 0 eno2 rst wait lp2 ln2 lpb2 lnb2 d2 vdd 0 slice
xs1 cp cn idle 0 eno1 rst wait lp1 ln1 lpb1 lnb1 d1 vdd 0 slice
xs0 cp cn idle 0 eno0 rst wait lp0 ln0 lpb0 lnb0 d0 vdd 0 slice

* driver inputs carry 5 fF of wire each
clp9 lp9 0 5f
cln9 ln9 0 5f
clpb9 lpb9 0 5f
clnb9 lnb9 0 5f
clp8 lp8 0 5f
cln8 ln8 0 5f
clpb8 lpb8 0 5f
clnb8 lnb8 0 5f

* drivers of bits 9 and 8
xdp9p lpb9 bpp9 vrefp vrefn vdd 0 drv
xdp9n ln9 bnp9 vrefp vrefn vdd 0 drv
xdp8p lpb8 bpp8 vrefp vrefn vdd 0 drv
xdp8n ln8 bnp8 vrefp vrefn vdd 0 drv
xdn9p lnb9 bpn9 vrefp vrefn vdd 0 drv
xdn9n lp9 bnn9 vrefp vrefn vdd 0 drv
xdn8p lnb8 bpn8 vrefp vrefn vdd 0 drv
xdn8n lp8 bnn8 vrefp vrefn vdd 0 drv

* dac arrays, bits 7 to 1 held at their reset levels
xdacp topp bpp9 bnp9 bpp8 bnp8 bpp7 bnp7 bpp6 bnp6 bpp5 bnp5 bpp4 bnp4 bpp3 bnp3 bpp2 bnp2 bpp1 vrefn cdac
xdacn topn bpn9 bnn9 bpn8 bnn8 bpn7 bnn7 bpn6 bnn6 bpn5 bnn5 bpn4 bnn4 bpn3 bnn3 bpn2 bnn2 bpn1 vrefn cdac
rbpp7 bpp7 vrefp 20
rbpp6 bpp6 vrefp 20
rbpp5 bpp5 vrefp 20
rbpp4 bpp4 vrefp 20
rbpp3 bpp3 vrefp 20
rbpp2 bpp2 vrefp 20
rbpp1 bpp1 vrefp 20
rbnp7 bnp7 vrefn 20
rbnp6 bnp6 vrefn 20
rbnp5 bnp5 vrefn 20
rbnp4 bnp4 vrefn 20
rbnp3 bnp3 vrefn 20
rbnp2 bnp2 vrefn 20
rbpn7 bpn7 vrefp 20
rbpn6 bpn6 vrefp 20
rbpn5 bpn5 vrefp 20
rbpn4 bpn4 vrefp 20
rbpn3 bpn3 vrefp 20
rbpn2 bpn2 vrefp 20
rbpn1 bpn1 vrefp 20
rbnn7 bnn7 vrefn 20
rbnn6 bnn6 vrefn 20
rbnn5 bnn5 vrefn 20
rbnn4 bnn4 vrefn 20
rbnn3 bnn3 vrefn 20
rbnn2 bnn2 vrefn 20

* input scaled by the array gain in the control block, so the second residue is minus half an LSB
.param lsb = 1.953125m
vscale scale 0 {0.5*vref - 0.5*lsb}
vtarget target 0 {0.5*lsb}
vcommon common 0 {vcm}

* the held sample: the top plates float from time zero, as after the sampling switches open
.param vp = {vcm} vn = {vcm}
.ic v(topp)={vp} v(topn)={vn}

.control
op
set half = $&v(half)
set scale = $&v(scale)
set common = $&v(common)
set target = $&v(target)

* gain from the bottom plates to the top plate, all references moved together
ac lin 1 100k 100k
let gain = 0.5*(mag(v(topp)) + mag(v(topn)))
echo "array gain $&gain"
set gainvalue = $&gain
set worstvalue = 0
set found = 0

* sign 1 decides bit 9 through cp and bit 8 through cn, sign -1 the mirror image
foreach sign 1 -1
  let vin = $sign*$gainvalue*$scale
  let vp = $common + vin/2
  let vn = $common - vin/2
  alterparam vp = $&vp
  alterparam vn = $&vn
  reset
  set vinput = $&vin

  * the comparator's input capacitance moves with its gate voltage, so the first step is not
  * exactly gain times vref/2: measure the residue before the second decision and correct once.
  * a capture that never reaches a second decision skips the correction and fails below
  tran 10p 24n
  let second = 0
  let beforep = 0
  let beforen = 0
  meas tran second when v(clkc)=$half rise=2
  meas tran beforep find v(topp) at=second
  meas tran beforen find v(topn) at=second
  if second > 0
    let vin = $vinput - (beforep - beforen + $sign*$target)
    let vp = $common + vin/2
    let vn = $common - vin/2
    alterparam vp = $&vp
    alterparam vn = $&vn
    reset
    tran 10p 24n
    let second = 0
    let beforep = 0
    let beforen = 0
    meas tran second when v(clkc)=$half rise=2
    meas tran beforep find v(topp) at=second
    meas tran beforen find v(topn) at=second
    let before = beforep - beforen
    echo "sign $sign: residue before the second decision $&before V, aimed at $sign times minus $target V"
  end

  let low = 0.2*$half
  let high = 1.8*$half - 0.1
  meas tran lp9end find v(lp9) at=23.9n
  meas tran ln9end find v(ln9) at=23.9n
  meas tran lp8end find v(lp8) at=23.9n
  meas tran ln8end find v(ln8) at=23.9n
  meas tran lp7min min v(lp7) from=2n to=23.9n
  meas tran ln7min min v(ln7) from=2n to=23.9n

  * sign 1 wants d9 = 1 and d8 = 0, sign -1 the reverse, with both edges present
  if $sign > 0
    let resolved = lp9end lt low and ln9end gt high and ln8end lt low and lp8end gt high
  else
    let resolved = ln9end lt low and lp9end gt high and lp8end lt low and ln8end gt high
  end
  let edges = vecmax(v(cp)) gt $half and vecmax(v(cn)) gt $half and vecmax(v(xs8.armed)) gt $half

  * measures run only on a resolved capture, so a wrong one prints nothing instead of failing a measure
  if resolved and edges
    meas tran arm8 when v(xs8.armed)=$half rise=1
    meas tran lp8early min v(lp8) from=2n to=$&arm8
    meas tran ln8early min v(ln8) from=2n to=$&arm8
    if $sign > 0
      meas tran firstlatch trig v(cp) val=$half rise=1 targ v(lp9) val=$half fall=1
      meas tran firstbuffer trig v(cp) val=$half rise=1 targ v(lpb9) val=$half rise=1
      meas tran nextlatch trig v(cn) val=$half rise=1 targ v(ln8) val=$half fall=1
      meas tran nextbuffer trig v(cn) val=$half rise=1 targ v(lnb8) val=$half rise=1
    else
      meas tran firstlatch trig v(cn) val=$half rise=1 targ v(ln9) val=$half fall=1
      meas tran firstbuffer trig v(cn) val=$half rise=1 targ v(lnb9) val=$half rise=1
      meas tran nextlatch trig v(cp) val=$half rise=1 targ v(lp8) val=$half fall=1
      meas tran nextbuffer trig v(cp) val=$half rise=1 targ v(lpb8) val=$half rise=1
    end
    let unmoved = lp8early gt high and ln8early gt high and lp7min gt high and ln7min gt high
    if unmoved
      let slowest = 1e12*max(max(firstlatch, firstbuffer), max(nextlatch, nextbuffer))
      echo "sign $sign: slowest edge $&slowest ps"
      let prior = $worstvalue
      let newworst = max(prior, slowest)
      set worstvalue = "$&newworst"
      let count = $found + 1
      set found = "$&count"
    end
  end
end

if $found = 2
  echo "t_logic_ps = $worstvalue"
end
.endc

.end
