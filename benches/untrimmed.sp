* gerlna noise figure at mid-code, untrimmed
.include ../netlist/gerlna_core.spice
.include ../netlist/gerlna.spice
.include fixture.spi

* EMF SOURCE AND ELECTRODE COUPLING
* The source resistor is noiseless, and its noise is added at 290 K below, so the figure follows the IEEE definition at every corner.
vs src 0 dc 0 ac 1
rs src inx 400 noisy=0
cblk inx in 1n

xdut vdd 0 in out iref trim3 trim2 trim1 trim0 test_en test_in en gerlna

.control
noise v(out) vs dec 20 10meg 100meg
setplot noise1
let nf = 10*log10(1 + inoise_spectrum^2/(4*1.380649e-23*290*400))
let nf_max_db = vecmax(nf)
print nf_max_db
.endc
.end
