.subckt ref_driver out pg ng vrefh vrefl vdd vss wp=58.28u ngp=8 wn=23.32u ngn=4
* Sizes are set per group by sar_adc. The defaults are the MSB group: 52 Ohm at ss, 1.08 V, -40 C
* (3.06 kOhm um PMOS at 1.0 V of gate drive, 1.26 kOhm um NMOS at 0.88 V), which holds the array's
* return resistance near 26 Ohm and its time constant near 0.3 ns on 11.8 pF, so the comparator's
* kick current adds little to the plain charge step on the top plate.
* Junction areas follow the kit's layout rule: ng = 1, or an even ng with the drain shared.
.param zo = 0.34u zi = 0.38u

* HIGH SIDE, pg low drives vrefh
xmp out pg vrefh vdd sg13_lv_pmos w={wp} l=0.13u ng={ngp}
+ as={wp/ngp*(ngp == 1 ? zo : 2*zo + (ngp-2)/2*zi)} ad={wp/ngp*(ngp == 1 ? zo : zi/2*ngp)}
+ ps={ngp == 1 ? 2*(wp+zo) : 2*(wp/ngp*(2+(ngp-2)/2)+2*zo+(ngp-2)/2*zi)} pd={ngp == 1 ? 2*(wp+zo) : (wp/ngp+zi)*ngp}

* LOW SIDE, ng high drives vrefl
xmn out ng vrefl vss sg13_lv_nmos w={wn} l=0.13u ng={ngn}
+ as={wn/ngn*(ngn == 1 ? zo : 2*zo + (ngn-2)/2*zi)} ad={wn/ngn*(ngn == 1 ? zo : zi/2*ngn)}
+ ps={ngn == 1 ? 2*(wn+zo) : 2*(wn/ngn*(2+(ngn-2)/2)+2*zo+(ngn-2)/2*zi)} pd={ngn == 1 ? 2*(wn+zo) : (wn/ngn+zi)*ngn}
.ends ref_driver
