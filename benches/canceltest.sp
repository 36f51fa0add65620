* gerlna cancellation test, adder gate opened from the inverter against connected
.include ../netlist/gerlna_core.spice
.include fixture.spi

* CORE WITH A LINK FROM Y TO THE ADDER
xcore vdd 0 in in in y yadd out vbs vbs iref trim3 trim2 trim1 trim0 test_en test_in en gerlna_core
rlink y yadd 1m noisy=0
rfloat yadd 0 1g noisy=0

* EMF SOURCE AND ELECTRODE COUPLING
vs src 0 dc 0 ac 1
rs src inx 400 noisy=0
cblk inx in 1n

.control
* CONNECTED
noise v(out) vs dec 20 10meg 100meg
setplot noise1
let nf_connected = 10*log10(1 + inoise_spectrum^2/(4*1.380649e-23*290*400))
let nf_connected_db = vecmax(nf_connected)

* OPENED
alter rlink 1e12
noise v(out) vs dec 20 10meg 100meg
setplot noise3
let nf_open = 10*log10(1 + inoise_spectrum^2/(4*1.380649e-23*290*400))
let nf_open_db = vecmax(nf_open)
let improvement_db = vecmin(nf_open - noise1.nf_connected)
let nf_connected_db = noise1.nf_connected_db
print nf_connected_db nf_open_db improvement_db
.endc
.end
