* epistep converter, above the xschem leaves

.subckt epistep VINP VINN CLK EN PD VREFP VREFN D9 D8 D7 D6 D5 D4 D3 D2 D1 D0 DONE VDD VSS

* clock, enable and comparator clock
xhead CLK EN PD wait eno0 samp sampb rst start clkc DONE VDD VSS head

* sampling
xswp VINP topp samp sampb PD VDD VSS bootsw
xswn VINN topn samp sampb PD VDD VSS bootsw

* comparator on the top plates
xcmp topp topn clkc cp cn idle VDD VSS cmp

* window chain, slice 9 first
xs9 cp cn idle start eno9 rst wait lp9 ln9 lpb9 lnb9 D9 VDD VSS slice
xs8 cp cn idle eno9 eno8 rst wait lp8 ln8 lpb8 lnb8 D8 VDD VSS slice
xs7 cp cn idle eno8 eno7 rst wait lp7 ln7 lpb7 lnb7 D7 VDD VSS slice
xs6 cp cn idle eno7 eno6 rst wait lp6 ln6 lpb6 lnb6 D6 VDD VSS slice
xs5 cp cn idle eno6 eno5 rst wait lp5 ln5 lpb5 lnb5 D5 VDD VSS slice
xs4 cp cn idle eno5 eno4 rst wait lp4 ln4 lpb4 lnb4 D4 VDD VSS slice
xs3 cp cn idle eno4 eno3 rst wait lp3 ln3 lpb3 lnb3 D3 VDD VSS slice
xs2 cp cn idle eno3 eno2 rst wait lp2 ln2 lpb2 lnb2 D2 VDD VSS slice
xs1 cp cn idle eno2 eno1 rst wait lp1 ln1 lpb1 lnb1 D1 VDD VSS slice
xs0 cp cn idle eno1 eno0 rst wait lp0 ln0 lpb0 lnb0 D0 VDD VSS slice

* drivers, p array
xdp9p lpb9 p9p VREFP VREFN VDD VSS drv
xdp9n ln9 p9n VREFP VREFN VDD VSS drv
xdp8p lpb8 p8p VREFP VREFN VDD VSS drv
xdp8n ln8 p8n VREFP VREFN VDD VSS drv
xdp7p lpb7 p7p VREFP VREFN VDD VSS drvmid
xdp7n ln7 p7n VREFP VREFN VDD VSS drvmid
xdp6p lpb6 p6p VREFP VREFN VDD VSS drvlow
xdp6n ln6 p6n VREFP VREFN VDD VSS drvlow
xdp5p lpb5 p5p VREFP VREFN VDD VSS drvlow
xdp5n ln5 p5n VREFP VREFN VDD VSS drvlow
xdp4p lpb4 p4p VREFP VREFN VDD VSS drvlow
xdp4n ln4 p4n VREFP VREFN VDD VSS drvlow
xdp3p lpb3 p3p VREFP VREFN VDD VSS drvlow
xdp3n ln3 p3n VREFP VREFN VDD VSS drvlow
xdp2p lpb2 p2p VREFP VREFN VDD VSS drvlow
xdp2n ln2 p2n VREFP VREFN VDD VSS drvlow
xdp1p lpb1 p1p VREFP VREFN VDD VSS drvlow

* drivers, n array
xdn9p lnb9 n9p VREFP VREFN VDD VSS drv
xdn9n lp9 n9n VREFP VREFN VDD VSS drv
xdn8p lnb8 n8p VREFP VREFN VDD VSS drv
xdn8n lp8 n8n VREFP VREFN VDD VSS drv
xdn7p lnb7 n7p VREFP VREFN VDD VSS drvmid
xdn7n lp7 n7n VREFP VREFN VDD VSS drvmid
xdn6p lnb6 n6p VREFP VREFN VDD VSS drvlow
xdn6n lp6 n6n VREFP VREFN VDD VSS drvlow
xdn5p lnb5 n5p VREFP VREFN VDD VSS drvlow
xdn5n lp5 n5n VREFP VREFN VDD VSS drvlow
xdn4p lnb4 n4p VREFP VREFN VDD VSS drvlow
xdn4n lp4 n4n VREFP VREFN VDD VSS drvlow
xdn3p lnb3 n3p VREFP VREFN VDD VSS drvlow
xdn3n lp3 n3n VREFP VREFN VDD VSS drvlow
xdn2p lnb2 n2p VREFP VREFN VDD VSS drvlow
xdn2n lp2 n2n VREFP VREFN VDD VSS drvlow
xdn1p lnb1 n1p VREFP VREFN VDD VSS drvlow

* split arrays
xdacp topp p9p p9n p8p p8n p7p p7n p6p p6n p5p p5n p4p p4n p3p p3n p2p p2n p1p VREFN cdac
xdacn topn n9p n9n n8p n8n n7p n7n n6p n6n n5p n5n n4p n4n n3p n3n n2p n2n n1p VREFN cdac

* reference and supply decoupling
xref VREFP VREFN refcap
xvdd VDD VSS vddcap

* wire loads: sampler
cwtopp topp VSS 6f
cwtopn topn VSS 6f
cwsamp samp VSS 15f
cwsampb sampb VSS 15f

* wire loads: comparator, whose outputs hop to the slice column's buses
cwcp cp VSS 2f
cwcn cn VSS 2f
cwidle idle VSS 2f
cwclkc clkc VSS 8f

* wire loads: slice
* the slices abut in one column, so the buses and the enable chain are in their drawn cell
* and only the runs to the head are left here
cwwait wait VSS 3f
cwrst rst VSS 3f
cwstart start VSS 2f
cweno0 eno0 VSS 4f

* wire loads: slice outputs to the pins and the drivers
cwd9 D9 VSS 10f
cwd8 D8 VSS 10f
cwd7 D7 VSS 10f
cwd6 D6 VSS 10f
cwd5 D5 VSS 10f
cwd4 D4 VSS 10f
cwd3 D3 VSS 10f
cwd2 D2 VSS 10f
cwd1 D1 VSS 10f
cwd0 D0 VSS 10f
cwlp9 lp9 VSS 5f
cwln9 ln9 VSS 5f
cwlpb9 lpb9 VSS 5f
cwlnb9 lnb9 VSS 5f
cwlp8 lp8 VSS 5f
cwln8 ln8 VSS 5f
cwlpb8 lpb8 VSS 5f
cwlnb8 lnb8 VSS 5f
cwlp7 lp7 VSS 5f
cwln7 ln7 VSS 5f
cwlpb7 lpb7 VSS 5f
cwlnb7 lnb7 VSS 5f
cwlp6 lp6 VSS 5f
cwln6 ln6 VSS 5f
cwlpb6 lpb6 VSS 5f
cwlnb6 lnb6 VSS 5f
cwlp5 lp5 VSS 5f
cwln5 ln5 VSS 5f
cwlpb5 lpb5 VSS 5f
cwlnb5 lnb5 VSS 5f
cwlp4 lp4 VSS 5f
cwln4 ln4 VSS 5f
cwlpb4 lpb4 VSS 5f
cwlnb4 lnb4 VSS 5f
cwlp3 lp3 VSS 5f
cwln3 ln3 VSS 5f
cwlpb3 lpb3 VSS 5f
cwlnb3 lnb3 VSS 5f
cwlp2 lp2 VSS 5f
cwln2 ln2 VSS 5f
cwlpb2 lpb2 VSS 5f
cwlnb2 lnb2 VSS 5f
cwlpb1 lpb1 VSS 5f
cwlnb1 lnb1 VSS 5f

* wire loads: head
cwdone DONE VSS 10f

* wire loads: drivers to bottom plates, 0.3 fF a unit plus the run
cwp9p p9p VSS 40f
cwp9n p9n VSS 40f
cwp8p p8p VSS 21f
cwp8n p8n VSS 21f
cwp7p p7p VSS 11f
cwp7n p7n VSS 11f
cwp6p p6p VSS 6f
cwp6n p6n VSS 6f
cwp5p p5p VSS 4f
cwp5n p5n VSS 4f
cwp4p p4p VSS 3f
cwp4n p4n VSS 3f
cwp3p p3p VSS 2f
cwp3n p3n VSS 2f
cwp2p p2p VSS 2f
cwp2n p2n VSS 2f
cwp1p p1p VSS 2f
cwn9p n9p VSS 40f
cwn9n n9n VSS 40f
cwn8p n8p VSS 21f
cwn8n n8n VSS 21f
cwn7p n7p VSS 11f
cwn7n n7n VSS 11f
cwn6p n6p VSS 6f
cwn6n n6n VSS 6f
cwn5p n5p VSS 4f
cwn5n n5n VSS 4f
cwn4p n4p VSS 3f
cwn4n n4n VSS 3f
cwn3p n3p VSS 2f
cwn3n n3n VSS 2f
cwn2p n2p VSS 2f
cwn2n n2n VSS 2f
cwn1p n1p VSS 2f

.ends epistep
