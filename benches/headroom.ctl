* HEADROOM
* Included after a bench's own control block, so it runs last and reads the operating point
* of that block's last analysis, which must be an op.
.control
* Vds - Vdsat of every transistor from the PSP model's own vds and vdss, both positive for pmos too
let margin = 1000*(@n.xlna.xmb.nsg13_lv_pmos[vds]-@n.xlna.xmb.nsg13_lv_pmos[vdss])
let headroom_mv = margin
set least = XMB
let margin = 1000*(@n.xlna.xm4.nsg13_lv_pmos[vds]-@n.xlna.xm4.nsg13_lv_pmos[vdss])
if margin < headroom_mv
  let headroom_mv = margin
  set least = XM4
end
let margin = 1000*(@n.xlna.xm1.nsg13_lv_nmos[vds]-@n.xlna.xm1.nsg13_lv_nmos[vdss])
if margin < headroom_mv
  let headroom_mv = margin
  set least = XM1
end
let margin = 1000*(@n.xlna.xm2.nsg13_lv_nmos[vds]-@n.xlna.xm2.nsg13_lv_nmos[vdss])
if margin < headroom_mv
  let headroom_mv = margin
  set least = XM2
end
let margin = 1000*(@n.xlna.xm2c.nsg13_lv_nmos[vds]-@n.xlna.xm2c.nsg13_lv_nmos[vdss])
if margin < headroom_mv
  let headroom_mv = margin
  set least = XM2C
end
let margin = 1000*(@n.xlna.xm3.nsg13_lv_nmos[vds]-@n.xlna.xm3.nsg13_lv_nmos[vdss])
if margin < headroom_mv
  let headroom_mv = margin
  set least = XM3
end
let margin = 1000*(@n.xlna.xm6.nsg13_lv_pmos[vds]-@n.xlna.xm6.nsg13_lv_pmos[vdss])
if margin < headroom_mv
  let headroom_mv = margin
  set least = XM6
end
let margin = 1000*(@n.xlna.xm7.nsg13_lv_pmos[vds]-@n.xlna.xm7.nsg13_lv_pmos[vdss])
if margin < headroom_mv
  let headroom_mv = margin
  set least = XM7
end
let margin = 1000*(@n.xlna.xm5.nsg13_lv_pmos[vds]-@n.xlna.xm5.nsg13_lv_pmos[vdss])
if margin < headroom_mv
  let headroom_mv = margin
  set least = XM5
end
let margin = 1000*(@n.xlna.xm5d.nsg13_lv_pmos[vds]-@n.xlna.xm5d.nsg13_lv_pmos[vdss])
if margin < headroom_mv
  let headroom_mv = margin
  set least = XM5D
end
let margin = 1000*(@n.xlna.xmt.nsg13_lv_nmos[vds]-@n.xlna.xmt.nsg13_lv_nmos[vdss])
if margin < headroom_mv
  let headroom_mv = margin
  set least = XMT
end
let margin = 1000*(@n.xlna.xms.nsg13_lv_nmos[vds]-@n.xlna.xms.nsg13_lv_nmos[vdss])
if margin < headroom_mv
  let headroom_mv = margin
  set least = XMS
end
let margin = 1000*(@n.xlna.xmf.nsg13_lv_nmos[vds]-@n.xlna.xmf.nsg13_lv_nmos[vdss])
if margin < headroom_mv
  let headroom_mv = margin
  set least = XMF
end
let margin = 1000*(@n.xlna.xmsa.nsg13_lv_nmos[vds]-@n.xlna.xmsa.nsg13_lv_nmos[vdss])
if margin < headroom_mv
  let headroom_mv = margin
  set least = XMSA
end
let margin = 1000*(@n.xlna.xmsb.nsg13_lv_nmos[vds]-@n.xlna.xmsb.nsg13_lv_nmos[vdss])
if margin < headroom_mv
  let headroom_mv = margin
  set least = XMSB
end
let margin = 1000*(@n.xlna.xmsla.nsg13_lv_pmos[vds]-@n.xlna.xmsla.nsg13_lv_pmos[vdss])
if margin < headroom_mv
  let headroom_mv = margin
  set least = XMSLA
end
let margin = 1000*(@n.xlna.xmslb.nsg13_lv_pmos[vds]-@n.xlna.xmslb.nsg13_lv_pmos[vdss])
if margin < headroom_mv
  let headroom_mv = margin
  set least = XMSLB
end
let margin = 1000*(@n.xlna.xmr.nsg13_lv_pmos[vds]-@n.xlna.xmr.nsg13_lv_pmos[vdss])
if margin < headroom_mv
  let headroom_mv = margin
  set least = XMR
end
let margin = 1000*(@n.xlna.xmbn.nsg13_lv_pmos[vds]-@n.xlna.xmbn.nsg13_lv_pmos[vdss])
if margin < headroom_mv
  let headroom_mv = margin
  set least = XMBN
end
let margin = 1000*(@n.xlna.xmnd.nsg13_lv_nmos[vds]-@n.xlna.xmnd.nsg13_lv_nmos[vdss])
if margin < headroom_mv
  let headroom_mv = margin
  set least = XMND
end
let margin = 1000*(@n.xlna.xmnc.nsg13_lv_nmos[vds]-@n.xlna.xmnc.nsg13_lv_nmos[vdss])
if margin < headroom_mv
  let headroom_mv = margin
  set least = XMNC
end
let margin = 1000*(@n.xlna.xmpc.nsg13_lv_pmos[vds]-@n.xlna.xmpc.nsg13_lv_pmos[vdss])
if margin < headroom_mv
  let headroom_mv = margin
  set least = XMPC
end
let margin = 1000*(@n.xlna.xmc.nsg13_lv_pmos[vds]-@n.xlna.xmc.nsg13_lv_pmos[vdss])
if margin < headroom_mv
  let headroom_mv = margin
  set least = XMC
end
let margin = 1000*(@n.xlna.xmcr.nsg13_lv_nmos[vds]-@n.xlna.xmcr.nsg13_lv_nmos[vdss])
if margin < headroom_mv
  let headroom_mv = margin
  set least = XMCR
end
print headroom_mv
echo headroom set by $least
.endc
