* sampling switch into one array half and the comparator input, for the model's tracking and pedestal
* the input source, the switch controls and the analysis come from the model, which times the windows

* supply and references
vsupply supplysource 0 {vdd}
rsupply supplysource vdd 1
xvddcap vdd 0 vddcap
vrefp vrefp 0 {vref}

* controls as the head drives them
rsamp sampsource samp 100
rsampb sampbsource sampb 100
cwsamp samp 0 15f
cwsampb sampb 0 15f
vpd pd 0 0

* switch from a 50 ohm source into the array, the comparator input and the top-plate wiring
rin insource vin 50
x1 vin top samp sampb pd vdd 0 bootsw
cwtop top 0 6f
xdac top vrefp 0 vrefp 0 vrefp 0 vrefp 0 vrefp 0 vrefp 0 vrefp 0 vrefp 0 vrefp 0 cdac

* comparator in reset, its other input at the common mode
xcmp top inn clkc cp cn idle vdd 0 cmp
vinn inn 0 {vcm}
vclkc clkc 0 0
ccp cp 0 10f
ccn cn 0 10f
cidle idle 0 10f
