* reference settling after the msb dac step, for a low-impedance and a resistive board source
.param rpin = 1 lpin = 3n

* supplies and references
vsupply vddsource 0 {vdd}
rsupply vddsource vdd 1
xvddcap vdd 0 vddcap
vrefp vrefpsource 0 {vref}
rrefp vrefpsource vrefpwire {rpin}
lrefp vrefpwire vrefp {lpin}
vrefn vrefnsource 0 0
rrefn vrefnsource vrefnwire {rpin}
lrefn vrefnwire vrefn {lpin}
xrefcap vrefp vrefn refcap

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

* dac arrays, the bottom plates of bits 7 to 1 tied straight to the decoupled references, as
* their held drivers leave them
xdacp topp bpp9 bnp9 bpp8 bnp8 vrefp vrefn vrefp vrefn vrefp vrefn vrefp vrefn vrefp vrefn vrefp vrefn vrefp vrefn cdac
xdacn topn bpn9 bnn9 bpn8 bnn8 vrefp vrefn vrefp vrefn vrefp vrefn vrefp vrefn vrefp vrefn vrefp vrefn vrefp vrefn cdac

* held sample of +0.25 V, so that the msb decides 1 and the second decision 0
.param vp = {vcm + 0.125} vn = {vcm - 0.125}
.ic v(topp)={vp} v(topn)={vn}

.control
save v(clk) v(clkc) v(cp) v(cn) v(vrefp) v(vrefn) v(vddsource)
let errors = vector(2)
let index = 0
while index < 2
  if index = 0
    alterparam rpin = 1
    alterparam lpin = 3n
    set source = low_z
  else
    alterparam rpin = 20
    alterparam lpin = 1n
    set source = "20ohm"
  end
  reset
  tran 10p 24n

  * the drivers draw no static current, so the level before the msb step is the settled level
  let half = 0.5*v(vddsource)[0]
  let difference = v(vrefp) - v(vrefn)
  let either = 0.5*(v(cp) + v(cn) + abs(v(cp) - v(cn)))
  meas tran first when v(clkc)=half rise=1
  meas tran second when v(clkc)=half rise=2
  meas tran decided when either=half rise=2
  meas tran settled find difference at=first
  meas tran lowest min difference from=second to=decided
  meas tran highest max difference from=second to=decided

  * worst over the second decision, from clkc rising to cp or cn rising
  let error = 1000*max(abs(lowest - settled), abs(highest - settled))
  echo "$source source: vrefp - vrefn from $&lowest to $&highest V during the second decision, settled at $&settled V"
  set figure = err_{$source}_mv
  echo "$figure = $&error"

  * the model's bit cycle: clk falling to the first clkc rise, and the msb decision to the next rise
  meas tran ending when v(clk)=half fall=2
  meas tran decided_msb when either=half rise=1
  let start = 1e9*(first - ending)
  let msb = 1e9*(decided_msb - first)
  let gap = 1e9*(second - decided_msb)
  set figure = start_{$source}_ns
  echo "$figure = $&start"
  set figure = msb_{$source}_ns
  echo "$figure = $&msb"
  set figure = gap_{$source}_ns
  echo "$figure = $&gap"
  let errors[index] = error
  let index = index + 1
end
let worst = vecmax(errors)
echo "vref_err_mv = $&worst"
.endc

.end
