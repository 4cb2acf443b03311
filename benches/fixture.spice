* bench around the converter

* supply and references, powered up from zero so that the operating point is trivial
vsupply vdd_source 0 pwl(0 0 5n {vdd})
rsupply vdd_source vdd 1
vrefp_source vrefp_source 0 pwl(0 0 5n {vref})
rrefp vrefp_source vrefp_wire 20
lrefp vrefp_wire vrefp 1n
vrefn_source vrefn_source 0 0
rrefn vrefn_source vrefn_wire 20
lrefn vrefn_wire vrefn 1n

* inputs through their source impedance
rinp vinp_source vinp 50
rinn vinn_source vinn 50
rclk clk_source clk 50
ren en_source en 50
rpd pd_source pd 50

xadc vinp vinn clk en pd vrefp vrefn d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 done vdd 0 epistep

* outputs into standard-cell inputs
xload9 load9 d9 vdd 0 sg13g2_buf_1
xload8 load8 d8 vdd 0 sg13g2_buf_1
xload7 load7 d7 vdd 0 sg13g2_buf_1
xload6 load6 d6 vdd 0 sg13g2_buf_1
xload5 load5 d5 vdd 0 sg13g2_buf_1
xload4 load4 d4 vdd 0 sg13g2_buf_1
xload3 load3 d3 vdd 0 sg13g2_buf_1
xload2 load2 d2 vdd 0 sg13g2_buf_1
xload1 load1 d1 vdd 0 sg13g2_buf_1
xload0 load0 d0 vdd 0 sg13g2_buf_1
xloaddone loaddone done vdd 0 sg13g2_buf_1
