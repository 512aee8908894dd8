* margin_fast: headroom of the output stacks and tails under thd_fast's drive, fast range
* Device probes need the schematic: run with --schematic (make margins). avelo.post takes the least
* Vds - Vdsat over the last two periods.
.include ../spice/avelo_filter.spice
.include rig.spice

vavdd avdd 0 pwl(0 0 5u {vdd})
vdvdd dvdd 0 pwl(0 0 5u {dvdd})
vrange range_drive 0 pwl(0 0 5u {dvdd})
rrange range_drive range 1k
vref ref 0 1.0
vsp sp ref sin(0 0.3 200k)
vsn sn ref sin(0 -0.3 200k)
xports ref sp sn inp inn vcm outp outn avelo_ports
xdut avdd 0 dvdd inp inn outp outn vcm range bias_ok avelo_filter

.save @n.xdut.xcore.xint_m.xgm_a.xs1.xmcn.nsg13_hv_nmos[vds] @n.xdut.xcore.xint_m.xgm_a.xs1.xmcn.nsg13_hv_nmos[vdss]
.save @n.xdut.xcore.xint_m.xgm_a.xs1.xmfn1.nsg13_hv_nmos[vds] @n.xdut.xcore.xint_m.xgm_a.xs1.xmfn1.nsg13_hv_nmos[vdss]
.save @n.xdut.xcore.xint_m.xgm_a.xs1.xmkn.nsg13_hv_pmos[vds] @n.xdut.xcore.xint_m.xgm_a.xs1.xmkn.nsg13_hv_pmos[vdss]
.save @n.xdut.xcore.xint_m.xgm_a.xs1.xmsn.nsg13_hv_pmos[vds] @n.xdut.xcore.xint_m.xgm_a.xs1.xmsn.nsg13_hv_pmos[vdss]
.save @n.xdut.xcore.xint_m.xgm_a.xs1.xmcp.nsg13_hv_nmos[vds] @n.xdut.xcore.xint_m.xgm_a.xs1.xmcp.nsg13_hv_nmos[vdss]
.save @n.xdut.xcore.xint_m.xgm_a.xs1.xmfp1.nsg13_hv_nmos[vds] @n.xdut.xcore.xint_m.xgm_a.xs1.xmfp1.nsg13_hv_nmos[vdss]
.save @n.xdut.xcore.xint_m.xgm_a.xs1.xmkp.nsg13_hv_pmos[vds] @n.xdut.xcore.xint_m.xgm_a.xs1.xmkp.nsg13_hv_pmos[vdss]
.save @n.xdut.xcore.xint_m.xgm_a.xs1.xmsp.nsg13_hv_pmos[vds] @n.xdut.xcore.xint_m.xgm_a.xs1.xmsp.nsg13_hv_pmos[vdss]
.save @n.xdut.xcore.xint_m.xgm_a.xs1.xmt.nsg13_hv_pmos[vds] @n.xdut.xcore.xint_m.xgm_a.xs1.xmt.nsg13_hv_pmos[vdss]
.save @n.xdut.xcore.xint_m.xgm_b.xs1.xmt.nsg13_hv_pmos[vds] @n.xdut.xcore.xint_m.xgm_b.xs1.xmt.nsg13_hv_pmos[vdss]
.save @n.xdut.xcore.xint_o.xgm_a.xs1.xmcn.nsg13_hv_nmos[vds] @n.xdut.xcore.xint_o.xgm_a.xs1.xmcn.nsg13_hv_nmos[vdss]
.save @n.xdut.xcore.xint_o.xgm_a.xs1.xmfn1.nsg13_hv_nmos[vds] @n.xdut.xcore.xint_o.xgm_a.xs1.xmfn1.nsg13_hv_nmos[vdss]
.save @n.xdut.xcore.xint_o.xgm_a.xs1.xmkn.nsg13_hv_pmos[vds] @n.xdut.xcore.xint_o.xgm_a.xs1.xmkn.nsg13_hv_pmos[vdss]
.save @n.xdut.xcore.xint_o.xgm_a.xs1.xmsn.nsg13_hv_pmos[vds] @n.xdut.xcore.xint_o.xgm_a.xs1.xmsn.nsg13_hv_pmos[vdss]
.save @n.xdut.xcore.xint_o.xgm_a.xs1.xmcp.nsg13_hv_nmos[vds] @n.xdut.xcore.xint_o.xgm_a.xs1.xmcp.nsg13_hv_nmos[vdss]
.save @n.xdut.xcore.xint_o.xgm_a.xs1.xmfp1.nsg13_hv_nmos[vds] @n.xdut.xcore.xint_o.xgm_a.xs1.xmfp1.nsg13_hv_nmos[vdss]
.save @n.xdut.xcore.xint_o.xgm_a.xs1.xmkp.nsg13_hv_pmos[vds] @n.xdut.xcore.xint_o.xgm_a.xs1.xmkp.nsg13_hv_pmos[vdss]
.save @n.xdut.xcore.xint_o.xgm_a.xs1.xmsp.nsg13_hv_pmos[vds] @n.xdut.xcore.xint_o.xgm_a.xs1.xmsp.nsg13_hv_pmos[vdss]
.save @n.xdut.xcore.xint_o.xgm_a.xs1.xmt.nsg13_hv_pmos[vds] @n.xdut.xcore.xint_o.xgm_a.xs1.xmt.nsg13_hv_pmos[vdss]
.save @n.xdut.xcore.xint_o.xgm_b.xs1.xmt.nsg13_hv_pmos[vds] @n.xdut.xcore.xint_o.xgm_b.xs1.xmt.nsg13_hv_pmos[vdss]

* STACK MARGINS: slice 1 of each gm, Vds - Vdsat of every device between an output node and a rail
.control
set num_threads=1
tran 10n 25u 0 10n
let margin_m_ncasc_zp = abs(@n.xdut.xcore.xint_m.xgm_a.xs1.xmcn.nsg13_hv_nmos[vds]) - abs(@n.xdut.xcore.xint_m.xgm_a.xs1.xmcn.nsg13_hv_nmos[vdss])
let margin_m_nsink_zp = abs(@n.xdut.xcore.xint_m.xgm_a.xs1.xmfn1.nsg13_hv_nmos[vds]) - abs(@n.xdut.xcore.xint_m.xgm_a.xs1.xmfn1.nsg13_hv_nmos[vdss])
let margin_m_pcasc_zp = abs(@n.xdut.xcore.xint_m.xgm_a.xs1.xmkn.nsg13_hv_pmos[vds]) - abs(@n.xdut.xcore.xint_m.xgm_a.xs1.xmkn.nsg13_hv_pmos[vdss])
let margin_m_psrc_zp = abs(@n.xdut.xcore.xint_m.xgm_a.xs1.xmsn.nsg13_hv_pmos[vds]) - abs(@n.xdut.xcore.xint_m.xgm_a.xs1.xmsn.nsg13_hv_pmos[vdss])
let margin_m_ncasc_zn = abs(@n.xdut.xcore.xint_m.xgm_a.xs1.xmcp.nsg13_hv_nmos[vds]) - abs(@n.xdut.xcore.xint_m.xgm_a.xs1.xmcp.nsg13_hv_nmos[vdss])
let margin_m_nsink_zn = abs(@n.xdut.xcore.xint_m.xgm_a.xs1.xmfp1.nsg13_hv_nmos[vds]) - abs(@n.xdut.xcore.xint_m.xgm_a.xs1.xmfp1.nsg13_hv_nmos[vdss])
let margin_m_pcasc_zn = abs(@n.xdut.xcore.xint_m.xgm_a.xs1.xmkp.nsg13_hv_pmos[vds]) - abs(@n.xdut.xcore.xint_m.xgm_a.xs1.xmkp.nsg13_hv_pmos[vdss])
let margin_m_psrc_zn = abs(@n.xdut.xcore.xint_m.xgm_a.xs1.xmsp.nsg13_hv_pmos[vds]) - abs(@n.xdut.xcore.xint_m.xgm_a.xs1.xmsp.nsg13_hv_pmos[vdss])
let margin_ma_tail = abs(@n.xdut.xcore.xint_m.xgm_a.xs1.xmt.nsg13_hv_pmos[vds]) - abs(@n.xdut.xcore.xint_m.xgm_a.xs1.xmt.nsg13_hv_pmos[vdss])
let margin_mb_tail = abs(@n.xdut.xcore.xint_m.xgm_b.xs1.xmt.nsg13_hv_pmos[vds]) - abs(@n.xdut.xcore.xint_m.xgm_b.xs1.xmt.nsg13_hv_pmos[vdss])
let margin_o_ncasc_zp = abs(@n.xdut.xcore.xint_o.xgm_a.xs1.xmcn.nsg13_hv_nmos[vds]) - abs(@n.xdut.xcore.xint_o.xgm_a.xs1.xmcn.nsg13_hv_nmos[vdss])
let margin_o_nsink_zp = abs(@n.xdut.xcore.xint_o.xgm_a.xs1.xmfn1.nsg13_hv_nmos[vds]) - abs(@n.xdut.xcore.xint_o.xgm_a.xs1.xmfn1.nsg13_hv_nmos[vdss])
let margin_o_pcasc_zp = abs(@n.xdut.xcore.xint_o.xgm_a.xs1.xmkn.nsg13_hv_pmos[vds]) - abs(@n.xdut.xcore.xint_o.xgm_a.xs1.xmkn.nsg13_hv_pmos[vdss])
let margin_o_psrc_zp = abs(@n.xdut.xcore.xint_o.xgm_a.xs1.xmsn.nsg13_hv_pmos[vds]) - abs(@n.xdut.xcore.xint_o.xgm_a.xs1.xmsn.nsg13_hv_pmos[vdss])
let margin_o_ncasc_zn = abs(@n.xdut.xcore.xint_o.xgm_a.xs1.xmcp.nsg13_hv_nmos[vds]) - abs(@n.xdut.xcore.xint_o.xgm_a.xs1.xmcp.nsg13_hv_nmos[vdss])
let margin_o_nsink_zn = abs(@n.xdut.xcore.xint_o.xgm_a.xs1.xmfp1.nsg13_hv_nmos[vds]) - abs(@n.xdut.xcore.xint_o.xgm_a.xs1.xmfp1.nsg13_hv_nmos[vdss])
let margin_o_pcasc_zn = abs(@n.xdut.xcore.xint_o.xgm_a.xs1.xmkp.nsg13_hv_pmos[vds]) - abs(@n.xdut.xcore.xint_o.xgm_a.xs1.xmkp.nsg13_hv_pmos[vdss])
let margin_o_psrc_zn = abs(@n.xdut.xcore.xint_o.xgm_a.xs1.xmsp.nsg13_hv_pmos[vds]) - abs(@n.xdut.xcore.xint_o.xgm_a.xs1.xmsp.nsg13_hv_pmos[vdss])
let margin_oa_tail = abs(@n.xdut.xcore.xint_o.xgm_a.xs1.xmt.nsg13_hv_pmos[vds]) - abs(@n.xdut.xcore.xint_o.xgm_a.xs1.xmt.nsg13_hv_pmos[vdss])
let margin_ob_tail = abs(@n.xdut.xcore.xint_o.xgm_b.xs1.xmt.nsg13_hv_pmos[vds]) - abs(@n.xdut.xcore.xint_o.xgm_b.xs1.xmt.nsg13_hv_pmos[vdss])
set wr_singlescale
set wr_vecnames
wrdata margin.dat margin_m_ncasc_zp margin_m_nsink_zp margin_m_pcasc_zp margin_m_psrc_zp margin_m_ncasc_zn margin_m_nsink_zn margin_m_pcasc_zn margin_m_psrc_zn margin_ma_tail margin_mb_tail margin_o_ncasc_zp margin_o_nsink_zp margin_o_pcasc_zp margin_o_psrc_zp margin_o_ncasc_zn margin_o_nsink_zn margin_o_pcasc_zn margin_o_psrc_zn margin_oa_tail margin_ob_tail
.endc
.end
