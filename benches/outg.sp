* gerlna conductances at the output node, mid-code
.include ../netlist/gerlna_core.spice
.include ../netlist/gerlna.spice
.include fixture.spi

vs src 0 0
rs src inx 400
cblk inx in 1n
xdut vdd 0 in out iref trim3 trim2 trim1 trim0 test_en test_in gerlna

.control
op
let gm3_ms = 1e3*@n.xdut.xadder.xm3.nsg13_lv_nmos[gm]
let gmb3_ms = 1e3*@n.xdut.xadder.xm3.nsg13_lv_nmos[gmb]
let gds3_ms = 1e3*@n.xdut.xadder.xm3.nsg13_lv_nmos[gds]
let gds_b2_ms = 1e3*(@n.xdut.xcancel.xmb2.nsg13_lv_pmos[gds] + @n.xdut.xcancel.xmbs.nsg13_lv_pmos[gds])
let gds2 = @n.xdut.xcancel.xm2.nsg13_lv_nmos[gds]
let gds2b = @n.xdut.xcancel.xm2b.nsg13_lv_nmos[gds]
let gm2b = @n.xdut.xcancel.xm2b.nsg13_lv_nmos[gm] + @n.xdut.xcancel.xm2b.nsg13_lv_nmos[gmb]
let g_cascode_ms = 1e3*gds2*gds2b/(gm2b + gds2b + gds2)
let g_load_ms = 1e3/5000
let g_total_ms = gm3_ms + gmb3_ms + gds3_ms + gds_b2_ms + g_cascode_ms + g_load_ms
let gm2_ms = 1e3*@n.xdut.xcancel.xm2.nsg13_lv_nmos[gm]
let ratio = gm2_ms/gm3_ms
print gm3_ms gmb3_ms gds3_ms gds_b2_ms g_cascode_ms g_load_ms g_total_ms gm2_ms ratio
.endc
.end
