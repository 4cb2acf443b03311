* comparator input-referred noise, an estimate from .noise
* ngspice's devices are silent in transient, so the noise of this clocked comparator is estimated
* from .noise on a second copy held at its mid-integration point: clock high, and midp, midn, cpb
* and cnb tied through 1 H to the levels that the timed copy passes halfway to the latch pmos
* turning on, so .noise sees the integrator. The input-referred density is integrated from 1 MHz
* to 1/(2 T_int), the noise bandwidth of an integration of length T_int, where T_int runs from
* CLKC rising to the output common mode reaching VDD - |Vtp|.
.param hold_mid = 0.6 hold_out = 1.0 hold_l = 1n

* timed copy, sources as in the offset bench
vsupply supply 0 {vdd}
rsupply supply vdd 1
vclock clockin 0 pulse(0 {vdd} 1n 100p 100p 3.9n 8n)
rclock clockin clkc 100
vinp inpsource 0 {vcm}
vinn innsource 0 {vcm}
rinp inpsource inp 50
rinn innsource inn 50
cinp inp 0 1p
cinn inn 0 1p
x1 inp inn clkc cp cn idle vdd 0 cmp
ccp cp 0 10f
ccn cn 0 10f
cidle idle 0 10f

* latch pmos threshold at about 0.1 uA x W/L
xvt vtgate vtgate supply supply sg13_lv_pmos w=1u l=0.13u ng=1 m=1
rvt vtgate 0 1meg

* held copy
vsupplyheld supplyheld 0 {vdd}
rsupplyheld supplyheld vddheld 1
vclockheld clockheld 0 {vdd}
rclockheld clockheld clkcheld 100
vinpheld inpsourceheld 0 dc {vcm} ac 1
vinnheld innsourceheld 0 {vcm}
rinpheld inpsourceheld inpheld 50
rinnheld innsourceheld innheld 50
cinpheld inpheld 0 1p
cinnheld innheld 0 1p
x2 inpheld innheld clkcheld cpheld cnheld idleheld vddheld 0 cmp
ccpheld cpheld 0 10f
ccnheld cnheld 0 10f
cidleheld idleheld 0 10f

* the holds stay short (1 nH) through the transient and open up to 1 H for .noise
vholdmid holdmid 0 {hold_mid}
vholdout holdout 0 {hold_out}
lmidp x2.midp holdmid {hold_l}
lmidn x2.midn holdmid {hold_l}
lcpb x2.cpb holdout {hold_l}
lcnb x2.cnb holdout {hold_l}

* klu breaks .noise
.option sparse

.control
save v(clkc) v(x1.cpb) v(x1.cnb) v(x1.midp) v(x1.midn) v(vtgate) v(supply)
tran 1p 4.5n

* integration time
let supplylevel = v(supply)[0]
let vtp = supplylevel - v(vtgate)[0]
let half = 0.5*supplylevel
let outcm = 0.5*(v(x1.cpb) + v(x1.cnb))
let midcm = 0.5*(v(x1.midp) + v(x1.midn))
let turnonlevel = supplylevel - vtp
let holdlevel = supplylevel - vtp/2
meas tran rise when v(clkc)=half rise=1
meas tran turnon when outcm=turnonlevel fall=1
meas tran halfway when outcm=holdlevel fall=1
meas tran midhold find midcm at=halfway
let tint = turnon - rise
let bandwidth = 1/(2*tint)
echo "latch pmos threshold $&vtp V, integration time $&tint s, noise bandwidth $&bandwidth Hz"
echo "held at mid-integration: midp and midn $&midhold V, cpb and cnb $&holdlevel V"

* noise of the held copy
alterparam hold_mid = $&midhold
alterparam hold_out = $&holdlevel
alterparam hold_l = 1
reset
set stop = "$&bandwidth"
noise v(x2.cpb, x2.cnb) vinpheld dec 20 1meg $stop
setplot noise1
print frequency inoise_spectrum
setplot noise2
let vn = 1000*inoise_total
echo "estimate from .noise on a held bias point, not a clocked noise simulation"
echo "vn_mv = $&vn"
.endc
.end
