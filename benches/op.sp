lna op bench: supply current, branch currents, out against vref, least Vds - Vdsat
Vdd vdd 0 {vdd}
Ibias ibias 0 dc 100u
Vsource source 0 dc 0
Rsource source block 50
Cblock block in 1
Cpad in 0 50f
Cload out 0 250f
xlna in out ibias vdd 0 lna

.control
op
let idd_ma = -1000*i(vdd)
let out_error_mv = 1000*(v(out)-v(xlna.vref))
print idd_ma out_error_mv

* BRANCH CURRENTS
let i_m1_ma = 1000*@n.xlna.xm1.nsg13_lv_nmos[ids]
let i_m2_ma = 1000*@n.xlna.xm2.nsg13_lv_nmos[ids]
let i_m3_ma = 1000*@n.xlna.xm3.nsg13_lv_nmos[ids]
let i_m4_ma = 1000*@n.xlna.xm4.nsg13_lv_pmos[ids]
let i_m5_ma = 1000*@n.xlna.xm5.nsg13_lv_pmos[ids]
let i_m5d_ma = 1000*@n.xlna.xm5d.nsg13_lv_pmos[ids]
let i_m6_ma = 1000*@n.xlna.xm6.nsg13_lv_pmos[ids]
let i_m7_ma = 1000*@n.xlna.xm7.nsg13_lv_pmos[ids]
let i_ms_ma = 1000*@n.xlna.xms.nsg13_lv_nmos[ids]
let i_mf_ma = 1000*@n.xlna.xmf.nsg13_lv_nmos[ids]
let i_mb_ma = 1000*@n.xlna.xmb.nsg13_lv_pmos[ids]
print i_m1_ma i_m2_ma i_m3_ma i_m4_ma i_m5_ma i_m5d_ma i_m6_ma i_m7_ma i_ms_ma i_mf_ma i_mb_ma
.endc
* signoff puts the project's root in place of $ROOT
.include $ROOT/benches/headroom.ctl

.end
