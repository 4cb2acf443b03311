* logic delay of the two most significant slices, drawn cells with the drivers and the array as loads

* supplies and references
vsupply vddsource 0 {vdd}
rsupply vddsource vdd 1
vrefp vrefpsource 0 dc {vref} ac 1
rrefp vrefpsource vrefpwire 20
lrefp vrefpwire vrefp 1n
vrefn vrefnsource 0 dc 0 ac 1
rrefn vrefnsource vrefnwire 20
lrefn vrefnwire vrefn 1n
vhalf half 0 {vdd/2}

* supply decoupling, the kit capacitors of vddcap
xvddcap1 vdd 0 cap_cmim w=28.8e-6 l=28.8e-6 m=1
xvddcap2 vdd 0 cap_cmim w=28.8e-6 l=28.8e-6 m=1
xvddcap3 vdd 0 cap_cmim w=28.8e-6 l=28.8e-6 m=1
xvddcap4 vdd 0 cap_cmim w=28.8e-6 l=28.8e-6 m=1

* reference decoupling with its damping, the kit parts of refcap
xrefcap1 vrefp vrefn cap_cmim w=28.8e-6 l=28.8e-6 m=1
xrefdamp vrefp refdamp vrefn rppd w=6e-6 l=0.8e-6 m=1 b=0
xrefcap2 refdamp vrefn cap_cmim w=28.8e-6 l=28.8e-6 m=1
xrefcap3 refdamp vrefn cap_cmim w=28.8e-6 l=28.8e-6 m=1
xrefcap4 refdamp vrefn cap_cmim w=28.8e-6 l=28.8e-6 m=1
xrefcap5 refdamp vrefn cap_cmim w=28.8e-6 l=28.8e-6 m=1
xrefcap6 refdamp vrefn cap_cmim w=28.8e-6 l=28.8e-6 m=1

* reset and start from bench sources through kit cells, so the conversion starts at once
vrst rstsource 0 pwl(0 {vdd} 0.2n {vdd} 0.4n 0)
vstart startsource 0 pwl(0 0 0.4n 0 0.6n {vdd})
xrstbuf rst rstsource vdd 0 sg13g2_buf_4
xstartbuf start startsource vdd 0 sg13g2_buf_1
cwrst rst 0 3f
cwstart start 0 2f

* comparator clock from the open window's request, as the head makes it
* the pull-up on wait is on only while clkc or rst is high, and any open window overrides it
xpullgate pullb clkc rst vdd 0 sg13g2_nor2_1
xpullup wait pullb vdd vdd sg13_lv_pmos w=0.4u l=0.13u ng=1 m=1
xkeeper wait req vdd vdd sg13_lv_pmos w=0.15u l=1u ng=1 m=1
xrequest req wait vdd 0 sg13g2_inv_1
cwwait wait 0 3f

* settling delay: about 2.6 ns of kit rc, from passives so it moves little over the corners,
* cleared at once when the request goes, so every request gets the whole delay
xrequestb reqb req vdd 0 sg13g2_inv_1
xsettler req settle 0 rppd w=0.5e-6 l=48e-6 m=1 b=0
xsettlecap settle 0 cap_cmim w=10e-6 l=10e-6 m=1
xsettleclear settle reqb 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
xready ready settle vdd 0 sg13g2_buf_1
xgate clkcgate req ready vdd 0 sg13g2_and2_1
xclkc clkc clkcgate vdd 0 sg13g2_buf_2
cwclkc clkc 0 8f

* comparator on the floating top plates, with the top plates' wire
xcmp topp topn clkc cp cn idle vdd 0 cmp
cwtopp topp 0 6f
cwtopn topn 0 6f
cwcp cp 0 2f
cwcn cn 0 2f
cwidle idle 0 2f

* slices 9 and 8
xs9 cp cn idle start eno9 rst wait lp9 ln9 lpb9 lnb9 d9 vdd 0 slice
xs8 cp cn idle eno9 eno8 rst wait lp8 ln8 lpb8 lnb8 d8 vdd 0 slice

* slices 7 to 0 never arm and stand in as the load on cp, cn, idle, rst and wait
xs7 cp cn idle 0 eno7 rst wait lp7 ln7 lpb7 lnb7 d7 vdd 0 slice
xs6 cp cn idle 0 eno6 rst wait lp6 ln6 lpb6 lnb6 d6 vdd 0 slice
xs5 cp cn idle 0 eno5 rst wait lp5 ln5 lpb5 lnb5 d5 vdd 0 slice
xs4 cp cn idle 0 eno4 rst wait lp4 ln4 lpb4 lnb4 d4 vdd 0 slice
xs3 cp cn idle 0 eno3 rst wait lp3 ln3 lpb3 lnb3 d3 vdd 0 slice
xs2 cp cn idle 0 eno2 rst wait lp2 ln2 lpb2 lnb2 d2 vdd 0 slice
xs1 cp cn idle 0 eno1 rst wait lp1 ln1 lpb1 lnb1 d1 vdd 0 slice
xs0 cp cn idle 0 eno0 rst wait lp0 ln0 lpb0 lnb0 d0 vdd 0 slice

* code outputs of the deciding slices into kit cell inputs
cwd9 d9 0 10f
cwd8 d8 0 10f
xload9 d9out d9 vdd 0 sg13g2_buf_1
xload8 d8out d8 vdd 0 sg13g2_buf_1

* driver inputs carry 5 fF of wire each
cwlp9 lp9 0 5f
cwln9 ln9 0 5f
cwlpb9 lpb9 0 5f
cwlnb9 lnb9 0 5f
cwlp8 lp8 0 5f
cwln8 ln8 0 5f
cwlpb8 lpb8 0 5f
cwlnb8 lnb8 0 5f

* drivers of bits 9 and 8
xdp9p lpb9 p9p vrefp vrefn vdd 0 drv
xdp9n ln9 p9n vrefp vrefn vdd 0 drv
xdp8p lpb8 p8p vrefp vrefn vdd 0 drv
xdp8n ln8 p8n vrefp vrefn vdd 0 drv
xdn9p lnb9 n9p vrefp vrefn vdd 0 drv
xdn9n lp9 n9n vrefp vrefn vdd 0 drv
xdn8p lnb8 n8p vrefp vrefn vdd 0 drv
xdn8n lp8 n8n vrefp vrefn vdd 0 drv
cwp9p p9p 0 40f
cwp9n p9n 0 40f
cwp8p p8p 0 21f
cwp8n p8n 0 21f
cwn9p n9p 0 40f
cwn9n n9n 0 40f
cwn8p n8p 0 21f
cwn8n n8n 0 21f

* the split arrays as the kit capacitors of the cdac netlist, which is not drawn; the bottom
* plates of bits 7 to 1 tie straight to the decoupled references, as their held drivers leave them
xcp9p topp p9p cap_cmim w=1.15u l=1.15u m=128
xcp9n topp p9n cap_cmim w=1.15u l=1.15u m=128
xcp8p topp p8p cap_cmim w=1.15u l=1.15u m=64
xcp8n topp p8n cap_cmim w=1.15u l=1.15u m=64
xcp7p topp vrefp cap_cmim w=1.15u l=1.15u m=32
xcp7n topp vrefn cap_cmim w=1.15u l=1.15u m=32
xcp6p topp vrefp cap_cmim w=1.15u l=1.15u m=16
xcp6n topp vrefn cap_cmim w=1.15u l=1.15u m=16
xcp5p topp vrefp cap_cmim w=1.15u l=1.15u m=8
xcp5n topp vrefn cap_cmim w=1.15u l=1.15u m=8
xcp4p topp vrefp cap_cmim w=1.15u l=1.15u m=4
xcp4n topp vrefn cap_cmim w=1.15u l=1.15u m=4
xcp3p topp vrefp cap_cmim w=1.15u l=1.15u m=2
xcp3n topp vrefn cap_cmim w=1.15u l=1.15u m=2
xcp2p topp vrefp cap_cmim w=1.15u l=1.15u m=1
xcp2n topp vrefn cap_cmim w=1.15u l=1.15u m=1
xcp1p topp vrefp cap_cmim w=1.15u l=1.15u m=1
xcpdummy topp vrefn cap_cmim w=1.15u l=1.15u m=1
xcn9p topn n9p cap_cmim w=1.15u l=1.15u m=128
xcn9n topn n9n cap_cmim w=1.15u l=1.15u m=128
xcn8p topn n8p cap_cmim w=1.15u l=1.15u m=64
xcn8n topn n8n cap_cmim w=1.15u l=1.15u m=64
xcn7p topn vrefp cap_cmim w=1.15u l=1.15u m=32
xcn7n topn vrefn cap_cmim w=1.15u l=1.15u m=32
xcn6p topn vrefp cap_cmim w=1.15u l=1.15u m=16
xcn6n topn vrefn cap_cmim w=1.15u l=1.15u m=16
xcn5p topn vrefp cap_cmim w=1.15u l=1.15u m=8
xcn5n topn vrefn cap_cmim w=1.15u l=1.15u m=8
xcn4p topn vrefp cap_cmim w=1.15u l=1.15u m=4
xcn4n topn vrefn cap_cmim w=1.15u l=1.15u m=4
xcn3p topn vrefp cap_cmim w=1.15u l=1.15u m=2
xcn3n topn vrefn cap_cmim w=1.15u l=1.15u m=2
xcn2p topn vrefp cap_cmim w=1.15u l=1.15u m=1
xcn2n topn vrefn cap_cmim w=1.15u l=1.15u m=1
xcn1p topn vrefp cap_cmim w=1.15u l=1.15u m=1
xcndummy topn vrefn cap_cmim w=1.15u l=1.15u m=1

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
  * this first run halts at the second clkc rise, and one that never arms slice 8 skips the
  * correction and fails below
  stop when v(xs8.armed) > $half
  tran 10p 12n 0 20p
  delete all
  let second = 0
  let beforep = 0
  let beforen = 0
  let last = length(time) - 1
  if time[last] lt 11.9n
    if v(clkc)[last] lt $half
      stop when v(clkc) > $half
      resume
      delete all
      meas tran second when v(clkc)=$half rise=2
      meas tran beforep find v(topp) at=second
      meas tran beforen find v(topn) at=second
    end
  end
  let last = length(time) - 1
  if time[last] lt 11.9n and second = 0
    resume
  end
  if second > 0
    let vin = $vinput - (beforep - beforen + $sign*$target)
    let vp = $common + vin/2
    let vn = $common - vin/2
    alterparam vp = $&vp
    alterparam vn = $&vn
    reset
    tran 10p 12n 0 20p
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
  meas tran lp9end find v(lp9) at=11.9n
  meas tran ln9end find v(ln9) at=11.9n
  meas tran lp8end find v(lp8) at=11.9n
  meas tran ln8end find v(ln8) at=11.9n
  meas tran lp7min min v(lp7) from=1n to=11.9n
  meas tran ln7min min v(ln7) from=1n to=11.9n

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
    meas tran lp8early min v(lp8) from=1n to=$&arm8
    meas tran ln8early min v(ln8) from=1n to=$&arm8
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
