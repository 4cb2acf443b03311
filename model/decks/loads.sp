* top-plate capacitances for the model: one array half, and the switch and comparator on a top plate
* each node is driven by an ac source at its dc level and its capacitance read from the imaginary
* part of the source current. the array's bottom plates are ac grounds, as the drivers hold them

* supply and controls in hold: switch off and comparator in reset
vsupply vdd 0 {vdd}
vrefp vrefp 0 {vref}
vsamp samp 0 0
vsampb sampb 0 {vdd}
vpd pd 0 0
vclkc clkc 0 0
vinput vin 0 {vcm}
vother inn 0 {vcm}

* array half, bottom plates at their reset levels
varray array 0 dc {vcm} ac 1
xdac array vrefp 0 vrefp 0 vrefp 0 vrefp 0 vrefp 0 vrefp 0 vrefp 0 vrefp 0 vrefp 0 cdac

* switch, comparator input and top-plate wiring, the comparator outputs loaded like the ten slices
vtop top 0 dc {vcm} ac 1
xswitch vin top samp sampb pd vdd 0 bootsw
cwtop top 0 6f
xcmp top inn clkc cp cn idle vdd 0 cmp
ccp cp 0 10f
ccn cn 0 10f
cidle idle 0 10f

.control
ac lin 1 1meg 1meg
let carray = abs(imag(i(varray)))/(2*pi*1e6)
echo "array_f = $&carray"
foreach level 0.0 0.2 0.4 0.6 0.8 1.0
  alter vtop dc = $level
  ac lin 1 1meg 1meg
  let cparasitic = abs(imag(i(vtop)))/(2*pi*1e6)
  echo "parasitic_f $level = $&cparasitic"
end
.endc
.end
