* bootstrapped switch, first sampling window after power-down

* supply
* the supply comes up from zero with PD high and the top plate at 0 V, as after a long
* power-down, so the boost capacitor holds only what the switch itself put on it
vsupply supplysource 0 pwl(0 0 5n {vdd})
rsupply supplysource vdd 1
xvddcap vdd 0 vddcap

* controls as the head drives them
* PD falls 2 ns before the clock fall that takes it in, and SAMP rises at the next clock rise,
* 80 ns after that fall, for the first whole 20 ns window
vpd pdsource 0 pwl(0 0 5n {vdd} 18n {vdd} 18.2n 0)
vsamp sampsource 0 pwl(0 0 100n 0 100.2n {vdd} 120n {vdd} 120.2n 0)
vsampb sampbsource 0 pwl(0 0 5n {vdd} 100n {vdd} 100.2n 0 120n 0 120.2n {vdd})
rpd pdsource pd 50
rsamp sampsource samp 100
rsampb sampbsource sampb 100
cwsamp samp 0 15f
cwsampb sampb 0 15f

* input near the top of the range
.param level = 1.0
vin insource 0 pwl(0 0 5n {level})
rin insource vin 50

* switch into one array half, the comparator input and the top-plate wiring
x1 vin top samp sampb pd vdd 0 bootsw
cwtop top 0 6f
xdac top bp9 bn9 bp8 bn8 bp7 bn7 bp6 bn6 bp5 bn5 bp4 bn4 bp3 bn3 bp2 bn2 bp1 dummy cdac
xcmp top inn clkc cp cn idle vdd 0 cmp

* bottom plates at their reset levels
vrefp vrefp 0 {vref}
vrefn vrefn 0 0
rbp9 bp9 vrefp 20
rbp8 bp8 vrefp 20
rbp7 bp7 vrefp 20
rbp6 bp6 vrefp 20
rbp5 bp5 vrefp 20
rbp4 bp4 vrefp 20
rbp3 bp3 vrefp 20
rbp2 bp2 vrefp 20
rbp1 bp1 vrefp 20
rbn9 bn9 vrefn 20
rbn8 bn8 vrefn 20
rbn7 bn7 vrefn 20
rbn6 bn6 vrefn 20
rbn5 bn5 vrefn 20
rbn4 bn4 vrefn 20
rbn3 bn3 vrefn 20
rbn2 bn2 vrefn 20
rdummy dummy vrefn 20

* comparator in reset, its other input at the low end of the range
vclkc clkcsource 0 0
rclkc clkcsource clkc 50
vinn innsource 0 pwl(0 0 5n {2*vcm - level})
rinn innsource inn 50
ccp cp 0 10f
ccn cn 0 10f
cidle idle 0 10f

.control
save v(top) v(insource) v(x1.gate) v(x1.top)
tran 0.1n 120n 0 0.1n

* top plate against the input level just before SAMP falls
let gap = (v(top) - v(insource))*1e3
meas tran shortfall find gap at=119.8n
meas tran gate find v(x1.gate) at=119.8n
meas tran boost find v(x1.top) at=99.8n
echo "boost capacitor before the window $&boost V, switch gate at its end $&gate V"
let vstart_err_mv = abs(shortfall)
print vstart_err_mv
.endc

.end
