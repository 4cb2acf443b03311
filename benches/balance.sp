* comparator outputs on nearly balanced decisions
* both outputs rise a little together while the latch sits at its balanced level, and that
* common level must stay well below the threshold of the slice pulldown that each output
* reaches through its window gate
.param dv=1m

* supply and clock
vsupply supply 0 {vdd}
rsupply supply vdd 1
xvddcap vdd 0 vddcap
vclock clockin 0 pulse(0 {vdd} 1n 100p 100p 5.9n 12n)
rclock clockin clkc 100

* inputs
vinp inp 0 {vcm+dv/2}
vinn inn 0 {vcm-dv/2}

* comparator, each output loaded like the ten slices
x1 inp inn clkc cp cn idle vdd 0 cmp
ccp cp 0 10f
ccn cn 0 10f
cidle idle 0 10f

* slice pulldown (lp and ln) at 100 nA x W/L
xvt vtgate vtgate 0 0 sg13_lv_nmos w=1.5u l=0.18u ng=1 m=1
ivt vdd vtgate {100n*1.5/0.18}

.control
save v(cp) v(cn) v(vtgate)
let worst = 0
foreach residue 1m 100u 10u 1u 100n 0
  alterparam dv=$residue
  reset
  tran 2p 6.9n
  let common = (v(cp) + v(cn) - abs(v(cp) - v(cn)))/2
  meas tran level max common from=1.1n to=6.9n
  meas tran winner find v(cp) at=6.9n
  echo "residue $residue V: common level $&level V, cp at the clock fall $&winner V"
  if level > worst
    let worst = level
  end
end
let vth = v(vtgate)[length(v(vtgate)) - 1]
let common_mv = 1e3*worst
let margin_mv = 1e3*(vth - worst)
echo "slice pulldown threshold $&vth V"
echo "common_mv = $&common_mv"
echo "margin_mv = $&margin_mv"
.endc
.end
