noise: noise figure of geltrimlna over the band, mid codes
.include ../spice/lna_core.spice
.include ../spice/geltrimlna.spice
.include harness.spice
.include codes.spice

* noiseless source: ngspice gives a resistor with temp= the wrong noise
* temperature, so F is taken against 4 k 290 Rs instead
vsource source 0 dc 0 ac 1
rsource source rfin 50 noisy=0

* KLU breaks .noise
.options sparse

.control
noise v(rfout) vsource lin 9 2.40g 2.48g
ac lin 9 2.40g 2.48g
let gain = abs(v(rfout))
let factor = 1 + noise1.onoise_spectrum^2/(4*1.380649e-23*290*50*gain^2)
let nf_db = 10*log10(factor)
let nf_max_db = vecmax(nf_db)
let nf_min_db = vecmin(nf_db)
print nf_max_db nf_min_db
.endc
.end
