* Test stand-in for the 10-bit analog side (sar_adc10), not product. Each bottom plate follows a
* buffered copy of vin through its own RC while sample is above half the supply, and holds otherwise,
* so a plate that starts a track 0.8 V away ends it 0.8 V exp(-281.25 ns / tau) from the source. The
* nodes that track10 reads (b9 .. bd, top, sample_top_a) keep their names.
.subckt sar_adc10 vin vcm vrefh vrefl clk_cmp sample sample_top
+ ref_hi_n9 ref_hi_n8 ref_hi_n7 ref_hi_n6 ref_hi_n5 ref_hi_n4 ref_hi_n3 ref_hi_n2 ref_hi_n1 ref_hi_n0
+ ref_lo10 ref_lo9 ref_lo8 ref_lo7 ref_lo6 ref_lo5 ref_lo4 ref_lo3 ref_lo2 ref_lo1 ref_lo0
+ trim6 trim5 trim4 trim3 trim2 trim1 trim0 q vdd dvdd vss

* CONTROLS
bsample_top sample_top_a vss v=v(dvdd, vss)*0.5*(1 + tanh((v(sample_top, vss) - v(dvdd, vss)/2)/10m))
btop top vss v=v(vcm, vss)
rq q vss 1meg

* SOURCE COPY
* A test may add a level to the copy on one side of mid-range, so one hop ends off the source.
bdrive drive vss v=v(vin, vss)

* BOTTOM PLATES
xp9 drive b9 sample dvdd vss plate_standin tau=25n
xp8 drive b8 sample dvdd vss plate_standin tau=25n
xp7 drive b7 sample dvdd vss plate_standin tau=25n
xp6 drive b6 sample dvdd vss plate_standin tau=25n
xp5 drive b5 sample dvdd vss plate_standin tau=25n
xp4 drive b4 sample dvdd vss plate_standin tau=25n
xp3 drive b3 sample dvdd vss plate_standin tau=25n
xp2 drive b2 sample dvdd vss plate_standin tau=25n
xp1 drive b1 sample dvdd vss plate_standin tau=25n
xp0 drive b0 sample dvdd vss plate_standin tau=25n
xpd drive bd sample dvdd vss plate_standin tau=25n
.ends sar_adc10

* The switch closes when sample crosses half of dvdd, so a track lasts from that crossing to the
* same crossing of sample_top, 281.25 ns with the bench's edges.
.subckt plate_standin in plate sample dvdd vss tau=25n
bcontrol control vss v=v(sample, vss) - v(dvdd, vss)/2
s1 in tap control vss plate_track
rplate tap plate {tau/1p}
cplate plate vss 1p
.model plate_track sw vt=0 vh=0 ron=1m roff=1e15
.ends plate_standin
