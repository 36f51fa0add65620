* gerlna supply rejection, out from the source EMF against out from vdd, mid-code
.include ../netlist/gerlna_core.spice
.include ../netlist/gerlna.spice
.include fixture.spi

* EMF SOURCE AND ELECTRODE COUPLING
vs src 0 dc 0 ac 0
rs src inx 400
cblk inx in 1n

xdut vdd 0 in out iref trim3 trim2 trim1 trim0 test_en test_in en gerlna

.control
* FROM THE EMF
alter vs ac = 1
ac dec 100 1meg 100meg
let h_emf = v(out)

* FROM VDD
* The ripple on vdd also reaches iref, because the fixture's 20 uA source and its 1 Mohm hang from vdd
* as a reference mirrored from the supply would. The trim pins, the test port and the load are returned
* to ground and stay quiet.
alter vs ac = 0
alter vdd ac = 1
ac dec 100 1meg 100meg
let h_vdd = v(out)

* REJECTION
let rejection = db(ac1.h_emf) - db(h_vdd)
let rejection_min_db = vecmin(rejection)
let rejection_min_hz = vecmax(real(frequency)*(rejection le rejection_min_db))

* SPOT FREQUENCIES
* 1, 10 and 100 MHz are points of the sweep, and 30 MHz is interpolated.
let rejection_1mhz_db = rejection[0]
let rejection_10mhz_db = rejection[100]
let rejection_100mhz_db = rejection[200]
let rejection_30mhz_db = 1e30
meas ac rejection_30mhz_db find rejection at=30meg

* A failed measure keeps the value above, so that value voids the run, as does a sweep of other points.
* The curve for the datasheet is written only when every figure is good.
if rejection_30mhz_db gt 1e29 | length(rejection) ne 201
  echo Error: the supply-rejection measure at 30 MHz failed or the sweep is not 201 points
else
  print rejection_min_db rejection_min_hz rejection_1mhz_db rejection_10mhz_db rejection_30mhz_db rejection_100mhz_db
  set wr_singlescale
  set wr_vecnames
  wrdata psrr.txt rejection
end
.endc
.end
