* Bench supplies: dvdd has its own source so that the logic's current stays out of the analog
* power, and the references and common mode come through 20 Ohm with 100 pF of decoupling.
vdd vdd 0 {vdd}
vdvdd dvdd 0 {vdd}
vrefh_src vrefh_s 0 {vrefh}
rrefh vrefh_s vrefh 20
crefh vrefh 0 100p
vrefl_src vrefl_s 0 {vrefl}
rrefl vrefl_s vrefl 20
crefl vrefl 0 100p
vcm_src vcm_s 0 {vcm}
rcm vcm_s vcm 20
ccm vcm 0 100p
