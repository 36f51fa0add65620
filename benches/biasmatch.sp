* gerlna replica tracking of the canceling and follower currents, mid-code
.include ../netlist/gerlna_core.spice
.include ../netlist/gerlna.spice
.include fixture.spi

* EMF SOURCE AND ELECTRODE COUPLING
vs src 0 0
rs src inx 400
cblk inx in 1n

xdut vdd 0 in out iref trim3 trim2 trim1 trim0 test_en test_in gerlna

.control
op
let gm_ratio = @n.xdut.xcancel.xm2.nsg13_lv_nmos[gm]/@n.xdut.xadder.xm3.nsg13_lv_nmos[gm]
let i2_ma = 1e3*@n.xdut.xcancel.xm2.nsg13_lv_nmos[ids]
let i3_ma = 1e3*@n.xdut.xadder.xm3.nsg13_lv_nmos[ids]
let current_ratio = i2_ma/i3_ma
let ib2_ma = 1e3*@n.xdut.xcancel.xmb2.nsg13_lv_pmos[ids]
let ibs_ma = 1e3*@n.xdut.xcancel.xmbs.nsg13_lv_pmos[ids]
let out_v = v(out)
let vbs_v = v(xdut.vbs)
let d2_v = v(xdut.xcancel.d2)
print gm_ratio i2_ma i3_ma current_ratio ib2_ma ibs_ma out_v vbs_v d2_v
.endc
.end
