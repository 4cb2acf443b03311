* comparator trip point from two differential ramps
.param vstart=-64m vstop=64m count=64

* supply and clock
vsupply supply 0 {vdd}
rsupply supply vdd 1
xvddcap vdd 0 vddcap
vclock clockin 0 pulse(0 {vdd} 4n 100p 100p 3.9n 8n)
rclock clockin clkc 100

* inputs, each array stood in for by 1 pF
vinp inpsource 0 pwl(0 {vcm+vstart/2} 4n {vcm+vstart/2} {4n+count*8n} {vcm+vstop/2})
vinn innsource 0 pwl(0 {vcm-vstart/2} 4n {vcm-vstart/2} {4n+count*8n} {vcm-vstop/2})
rinp inpsource inp 50
rinn innsource inn 50
cinp inp 0 1p
cinn inn 0 1p

* comparator, each output loaded like the ten slices
x1 inp inn clkc cp cn idle vdd 0 cmp
ccp cp 0 10f
ccn cn 0 10f
cidle idle 0 10f

.control
save v(cp) v(cn) v(vdd)
set found = 0
set pass = 1
set count = 64
set low = -0.064
set high = 0.064
while $pass <= 2
  let stop = 4n + $count*8n + 1n
  set stopvalue = "$&stop"
  * the step is held to 0.1 ns, as in the converter runs: a step grown during a balanced
  * decision left ngspice no solution at the output's first rise
  tran 0.2n $stopvalue 0 0.1n
  linearize v(cp) v(cn) v(vdd)

  * decision of each comparison, read just before the clock falls. a comparison left
  * undecided counts half, so a few noisy or slow decisions near the trip move it by a step at most
  let half = 0.5*v(vdd)[0]
  let below = 0
  let above = 0
  let k = 0
  while k < $count
    let decide = floor((4n + k*8n + 3.8n)/0.2n + 0.5)
    if v(cp)[decide] > half
      let above = above + 1
    else
      if v(cn)[decide] > half
        let below = below + 1
      end
    end
    let k = k + 1
  end
  echo "pass $pass: $&below low, $&above high of $count"
  if below < 1
    break
  end
  if above < 1
    break
  end

  * the trip lies between the last comparison that should read low and the next, each taken
  * at its clock rise 50 ps after the start of its slot
  let index = below + 0.5*($count - below - above) - 0.5
  let trip = ($low) + (($high) - ($low))*(index*8n + 0.05n)/($count*8n)
  if $pass = 2
    set found = 1
    break
  end

  * fine ramp across the first estimate, in 0.1 mV steps
  let lowend = trip - 1.6m
  let highend = trip + 1.6m
  set low = "$&lowend"
  set high = "$&highend"
  alterparam vstart = $low
  alterparam vstop = $high
  alterparam count = 32
  reset
  set count = 32
  set pass = 2
end

if $found = 1
  let vos = 1000*trip
  echo "vos_mv = $&vos"
else
  echo "no trip within the ramp, no offset printed"
end
.endc
.end
