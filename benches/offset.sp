* comparator trip point from two differential ramps
.param vstart=-64m vstop=64m count=128

* supply and clock
vsupply supply 0 {vdd}
rsupply supply vdd 1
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
save v(cp) v(cn) v(inpsource) v(innsource) v(vdd)
set found = 0
set pass = 1
set count = 128
while $pass <= 2
  let stop = 4n + $count*8n + 1n
  set stopvalue = "$&stop"
  tran 0.2n $stopvalue
  linearize v(cp) v(cn) v(inpsource) v(innsource) v(vdd)

  * decision of each comparison, read just before the clock falls
  let half = 0.5*v(vdd)[0]
  let lastlow = -1
  let firsthigh = -1
  let k = 0
  while k < $count
    let decide = floor((4n + k*8n + 3.8n)/0.2n + 0.5)
    if v(cp)[decide] > half
      if firsthigh < 0
        let firsthigh = k
      end
    end
    if v(cn)[decide] > half
      let lastlow = k
    end
    let k = k + 1
  end

  * a flip is one clean step from cn to cp, with at most two undecided comparisons between
  if lastlow < 0
    break
  end
  if firsthigh < 0
    break
  end
  if firsthigh <= lastlow
    break
  end
  if firsthigh - lastlow > 3
    break
  end
  let sample = floor((4.05n + lastlow*8n)/0.2n + 0.5)
  let below = v(inpsource)[sample] - v(innsource)[sample]
  let sample = floor((4.05n + firsthigh*8n)/0.2n + 0.5)
  let above = v(inpsource)[sample] - v(innsource)[sample]
  let trip = 0.5*(below + above)
  echo "pass $pass flips between $&below and $&above V"

  * fine ramp across the first estimate
  if $pass = 2
    set found = 1
    break
  end
  let low = trip - 1.6m
  let high = trip + 1.6m
  set lowvalue = "$&low"
  set highvalue = "$&high"
  alterparam vstart = $lowvalue
  alterparam vstop = $highvalue
  alterparam count = 64
  reset
  set count = 64
  set pass = 2
end

if $found = 1
  let vos = 1000*trip
  echo "vos_mv = $&vos"
else
  echo "no clean flip found, no offset printed"
end
.endc
.end
