* comparator decision time against its input, for the model's fit
* the inputs, the comparator clock and the analysis come from the model, which steps the input
* once a clock period

* supply
vsupply supplysource 0 {vdd}
rsupply supplysource vdd 1
xvddcap vdd 0 vddcap
vrefp vrefp 0 {vref}

* inputs through 50 ohm onto the array halves, bottom plates at their reset levels
rinp inpsource inp 50
rinn innsource inn 50
xdacp inp vrefp 0 vrefp 0 vrefp 0 vrefp 0 vrefp 0 vrefp 0 vrefp 0 vrefp 0 vrefp 0 cdac
xdacn inn vrefp 0 vrefp 0 vrefp 0 vrefp 0 vrefp 0 vrefp 0 vrefp 0 vrefp 0 vrefp 0 cdac
cwtopp inp 0 6f
cwtopn inn 0 6f

* comparator clock through the head's output stage stand-in
rclkc clkcsource clkc 100
cwclkc clkc 0 8f
xcmp inp inn clkc cp cn idle vdd 0 cmp
cwcp cp 0 2f
cwcn cn 0 2f

* the ten slices as its load, unarmed
vrst rst 0 0
vwait wait 0 {vdd}
xs9 cp cn idle 0 eno9 rst wait lp9 ln9 lpb9 lnb9 d9 vdd 0 slice
xs8 cp cn idle 0 eno8 rst wait lp8 ln8 lpb8 lnb8 d8 vdd 0 slice
xs7 cp cn idle 0 eno7 rst wait lp7 ln7 lpb7 lnb7 d7 vdd 0 slice
xs6 cp cn idle 0 eno6 rst wait lp6 ln6 lpb6 lnb6 d6 vdd 0 slice
xs5 cp cn idle 0 eno5 rst wait lp5 ln5 lpb5 lnb5 d5 vdd 0 slice
xs4 cp cn idle 0 eno4 rst wait lp4 ln4 lpb4 lnb4 d4 vdd 0 slice
xs3 cp cn idle 0 eno3 rst wait lp3 ln3 lpb3 lnb3 d3 vdd 0 slice
xs2 cp cn idle 0 eno2 rst wait lp2 ln2 lpb2 lnb2 d2 vdd 0 slice
xs1 cp cn idle 0 eno1 rst wait lp1 ln1 lpb1 lnb1 d1 vdd 0 slice
xs0 cp cn idle 0 eno0 rst wait lp0 ln0 lpb0 lnb0 d0 vdd 0 slice
