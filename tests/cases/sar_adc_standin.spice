* Test stand-in for the analog side (sar_adc), not product. Ideal switches and capacitors take the
* place of the buffers, sampling gates, reference drivers, array, hold and top-plate switches. The
* nodes that the decks read (top, hold, clk_cmp_a, qb) keep their names, and the comparator has a
* line of its own for a test to replace.
.subckt sar_adc vin vcm vrefh vrefl clk_cmp sample sample_top
+ ref_hi_n7 ref_hi_n6 ref_hi_n5 ref_hi_n4 ref_hi_n3 ref_hi_n2 ref_hi_n1 ref_hi_n0
+ ref_lo8 ref_lo7 ref_lo6 ref_lo5 ref_lo4 ref_lo3 ref_lo2 ref_lo1 ref_lo0
+ q vdd dvdd vss

* CONTROLS
* The buffer squares the 0.5 ns edges of the bench controls, as the kit buffer does.
bclk clk_cmp_a vss v=v(dvdd, vss)*0.5*(1 + tanh((v(clk_cmp, vss) - v(dvdd, vss)/2)/10m))

* BOTTOM PLATES
* A group follows vin while sample is high, vrefh while its ref_hi_n is low and vrefl while its
* ref_lo is high. The dummy never reaches vrefh. The references are buffered, so a driven bottom
* plate is an ac ground and a charge on top divides by capacitance alone.
bvrefh refh vss v=v(vrefh, vss)
bvrefl refl vss v=v(vrefl, vss)
ss7 vin b7 sample vss standin_high
sh7 refh b7 vss ref_hi_n7 standin_low
sl7 refl b7 ref_lo7 vss standin_high
ss6 vin b6 sample vss standin_high
sh6 refh b6 vss ref_hi_n6 standin_low
sl6 refl b6 ref_lo6 vss standin_high
ss5 vin b5 sample vss standin_high
sh5 refh b5 vss ref_hi_n5 standin_low
sl5 refl b5 ref_lo5 vss standin_high
ss4 vin b4 sample vss standin_high
sh4 refh b4 vss ref_hi_n4 standin_low
sl4 refl b4 ref_lo4 vss standin_high
ss3 vin b3 sample vss standin_high
sh3 refh b3 vss ref_hi_n3 standin_low
sl3 refl b3 ref_lo3 vss standin_high
ss2 vin b2 sample vss standin_high
sh2 refh b2 vss ref_hi_n2 standin_low
sl2 refl b2 ref_lo2 vss standin_high
ss1 vin b1 sample vss standin_high
sh1 refh b1 vss ref_hi_n1 standin_low
sl1 refl b1 ref_lo1 vss standin_high
ss0 vin b0 sample vss standin_high
sh0 refh b0 vss ref_hi_n0 standin_low
sl0 refl b0 ref_lo0 vss standin_high
ssd vin bd sample vss standin_high
sld refl bd ref_lo8 vss standin_high

* ARRAY AND HOLD
xdac top b7 b6 b5 b4 b3 b2 b1 b0 bd array_standin
xhold hold vss hold_standin
cw_top top vss 100f
cw_hold hold vss 100f

* TOP PLATE AND HOLD SWITCHES
stop top vcm sample_top vss standin_high
shold hold vcm sample_top vss standin_high

xcmp top hold clk_cmp_a q qb vdd vss converter_standin delay=4n

.model standin_high sw vt={vdd/2} vh=0 ron=0.1 roff=1e12
.model standin_low sw vt={-vdd/2} vh=0 ron=0.1 roff=1e12
.ends sar_adc
