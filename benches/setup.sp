* set-up time of the last code bit d0 to done, slice 0 deciding both signs behind the real head
.param polarity = 1

* supply
vsupply vddsource 0 {vdd}
rsupply vddsource vdd 1
xvddcap vdd 0 vddcap

* clock, enable and power-down as in the reference bench: en is taken in at the 3 ns fall,
* one whole sampling window runs from 6 to 9 ns, and the 9 ns fall lets the slices out of reset
vclk clksource 0 pwl(0 {vdd} 3n {vdd} 3.2n 0 6n 0 6.2n {vdd} 9n {vdd} 9.2n 0)
rclk clksource clk 50
ven ensource 0 {vdd}
ren ensource en 50
vpd pdsource 0 pwl(0 {vdd} 1n {vdd} 1.2n 0)
rpd pdsource pd 50

* head, with done0 from slice 0 as in the converter
xhead clk en pd wait eno0 samp sampb rst start clkc done vdd 0 head

* the two sampling switches as 60 fF a phase, as in the reference bench
cwsamp samp 0 60f
cwsampb sampb 0 60f

* wire loads of the converter, done into a kit cell input
cwrst rst 0 3f
cwstart start 0 2f
cwwait wait 0 3f
cweno0 eno0 0 4f
cwdone done 0 10f
xloaddone doneout done vdd 0 sg13g2_buf_1

* held sample behind the array's capacitance, 1 mV across the comparator
vtopp toppsource 0 {vcm + polarity*0.5m}
rtopp toppsource topp 1k
ctopp topp 0 1p
vtopn topnsource 0 {vcm - polarity*0.5m}
rtopn topnsource topn 1k
ctopn topn 0 1p

* comparator
xcmp topp topn clkc cp cn idle vdd 0 cmp
cwcp cp 0 2f
cwcn cn 0 2f
cwidle idle 0 2f
cwclkc clkc 0 8f

* slice 0's enable, slice 1's eno in the converter, from a bench source through a kit cell
* after rst has fallen
veni enisource 0 pwl(0 0 9.6n 0 9.7n {vdd})
xenibuf eni0 enisource vdd 0 sg13g2_buf_1

* slice 0
xs0 cp cn idle eni0 eno0 rst wait lp0 ln0 lpb0 lnb0 d0 vdd 0 slice
cwd0 d0 0 10f
xload0 d0out d0 vdd 0 sg13g2_buf_1

* slices 9 to 1 never arm and stand in as the load on cp, cn, idle, rst and wait
xs9 cp cn idle 0 eno9 rst wait lp9 ln9 lpb9 lnb9 d9 vdd 0 slice
xs8 cp cn idle 0 eno8 rst wait lp8 ln8 lpb8 lnb8 d8 vdd 0 slice
xs7 cp cn idle 0 eno7 rst wait lp7 ln7 lpb7 lnb7 d7 vdd 0 slice
xs6 cp cn idle 0 eno6 rst wait lp6 ln6 lpb6 lnb6 d6 vdd 0 slice
xs5 cp cn idle 0 eno5 rst wait lp5 ln5 lpb5 lnb5 d5 vdd 0 slice
xs4 cp cn idle 0 eno4 rst wait lp4 ln4 lpb4 lnb4 d4 vdd 0 slice
xs3 cp cn idle 0 eno3 rst wait lp3 ln3 lpb3 lnb3 d3 vdd 0 slice
xs2 cp cn idle 0 eno2 rst wait lp2 ln2 lpb2 lnb2 d2 vdd 0 slice
xs1 cp cn idle 0 eno1 rst wait lp1 ln1 lpb1 lnb1 d1 vdd 0 slice

.control
save v(vddsource) v(clkc) v(cp) v(cn) v(rst) v(eni0) v(lp0) v(ln0) v(d0) v(done)
let setups = vector(2)
let settled = vector(2)
let decisions = vector(2)
let peaks = vector(2)
let index = 0
while index < 2
  if index = 0
    alterparam polarity = 1
    set bit = 1
  else
    alterparam polarity = -1
    set bit = 0
  end
  reset
  tran 10p 16n 0 20p

  let half = 0.5*v(vddsource)[0]
  let high = 0.9*v(vddsource)[0]
  meas tran armed when v(eni0)=half rise=1
  meas tran doneup when v(done)=half rise=1
  meas tran peak max v(d0) from=$&armed to=16n
  if index = 0
    meas tran latched when v(lp0)=half fall=1
    meas tran decided when v(cp)=half rise=1
    meas tran d0up when v(d0)=half rise=1
    meas tran d0high when v(d0)=high rise=1
    let setups[index] = 1e9*(doneup - d0up)
    let settled[index] = 1e9*(doneup - d0high)
  else
    meas tran latched when v(ln0)=half fall=1
    meas tran decided when v(cn)=half rise=1
  end
  let decisions[index] = 1e9*(doneup - decided)
  let peaks[index] = 1e3*peak
  echo "d0 $bit: comparator output at $&decided s, latch at $&latched s, done at $&doneup s"
  let index = index + 1
end

let setup = setups[0]
let setup_high = settled[0]
let peak_low = peaks[1]
let done_delay = vecmax(decisions)
echo "setup_ns = $&setup"
echo "setup_90_ns = $&setup_high"
echo "d0_low_peak_mv = $&peak_low"
echo "decision_done_ns = $&done_delay"
.endc

.end
