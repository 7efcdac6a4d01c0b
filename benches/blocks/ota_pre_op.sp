* ota_pre operating point at the output's resting level

* supplies and reference
vdd vdd 0 {vdd}
vss vss 0 0
iref vdd iref 100n
vmode mode_src 0 {vdd}
rmode mode_src mode 10k

* bias and OTA
xbias vdd vss iref mode vref vcm ipr ib2 mode_buf mode_inv vtail vcasn vcasp lecbio_bias
xota vdd vss plus minus out mode_buf mode_inv vtail vcasn vcasp lecbio_ota_pre

* stand-ins for the IPR and IB2 loads
xlpr ipr ipr vdd vdd sg13_lv_pmos w=1u l=10u
xlib2 ib2 ib2 vdd vdd sg13_lv_pmos w=2u l=10u

* bench load on VREF, zero unless altered
ivrefload vref 0 dc 0

* DC servo holds OUT at VREF
rplus vref plus 1meg
lservo out minus 1e9
xcl out vss cap_cmim w=129u l=129u

.control
save all
op

* saturation margins, VDS minus VDSAT
* A stack is judged by its top device, which takes what drain voltage the lower ones leave.
let margin_mt = @n.xota.xmta.nsg13_lv_pmos[vds]-@n.xota.xmta.nsg13_lv_pmos[vdss]
echo "margin_mt = $&margin_mt"
let margin_m1 = @n.xota.xm1.nsg13_hv_pmos[vds]-@n.xota.xm1.nsg13_hv_pmos[vdss]
echo "margin_m1 = $&margin_m1"
let margin_m2 = @n.xota.xm2.nsg13_hv_pmos[vds]-@n.xota.xm2.nsg13_hv_pmos[vdss]
echo "margin_m2 = $&margin_m2"
let margin_m3 = @n.xota.xm3a.xu1.nsg13_lv_nmos[vds]-@n.xota.xm3a.xu1.nsg13_lv_nmos[vdss]
echo "margin_m3 = $&margin_m3"
let margin_m5 = @n.xota.xm5.xu1.nsg13_lv_nmos[vds]-@n.xota.xm5.xu1.nsg13_lv_nmos[vdss]
echo "margin_m5 = $&margin_m5"
let margin_m6 = @n.xota.xm6a.xu1.nsg13_lv_nmos[vds]-@n.xota.xm6a.xu1.nsg13_lv_nmos[vdss]
echo "margin_m6 = $&margin_m6"
let margin_m7 = @n.xota.xm7.nsg13_lv_nmos[vds]-@n.xota.xm7.nsg13_lv_nmos[vdss]
echo "margin_m7 = $&margin_m7"
let margin_m8 = @n.xota.xm8a.xu1.nsg13_lv_nmos[vds]-@n.xota.xm8a.xu1.nsg13_lv_nmos[vdss]
echo "margin_m8 = $&margin_m8"
let margin_m9 = @n.xota.xm9.nsg13_lv_nmos[vds]-@n.xota.xm9.nsg13_lv_nmos[vdss]
echo "margin_m9 = $&margin_m9"
let margin_m10 = @n.xota.xm10a.xu1.nsg13_lv_pmos[vds]-@n.xota.xm10a.xu1.nsg13_lv_pmos[vdss]
echo "margin_m10 = $&margin_m10"
let margin_m11 = @n.xota.xm11.xu1.nsg13_lv_pmos[vds]-@n.xota.xm11.xu1.nsg13_lv_pmos[vdss]
echo "margin_m11 = $&margin_m11"
let margin_m12 = @n.xota.xm12a.xu1.nsg13_lv_pmos[vds]-@n.xota.xm12a.xu1.nsg13_lv_pmos[vdss]
echo "margin_m12 = $&margin_m12"
let margin_m13 = @n.xota.xm13.nsg13_lv_pmos[vds]-@n.xota.xm13.nsg13_lv_pmos[vdss]
echo "margin_m13 = $&margin_m13"

* levels
let vsd_tail = v(vdd)-v(xota.tail)
echo "vsd_tail = $&vsd_tail"
echo "vref = $&v(vref)"
let i_vcm_na = @n.xbias.xp9.xu1.nsg13_lv_pmos[ids]*1e9
echo "i_vcm_na = $&i_vcm_na"
echo "vcm = $&v(vcm)"
echo "iref_level = $&v(iref)"
echo "out = $&v(out)"
echo "mode_buf = $&v(mode_buf)"
echo "mode_inv = $&v(mode_inv)"

* currents in high mode
* tail and PMOS mirror legs, one device of each stack
let i_tail = @n.xota.xmta.nsg13_lv_pmos[ids]
let i_pd = @n.xota.xm10a.xu1.nsg13_lv_pmos[ids]+@n.xota.xm10b.xu1.nsg13_lv_pmos[ids]+@n.xota.xm10c.xu1.nsg13_lv_pmos[ids]+@n.xota.xm10d.xu1.nsg13_lv_pmos[ids]+@n.xota.xm10e.xu1.nsg13_lv_pmos[ids]
let i_px = @n.xota.xm11.xu1.nsg13_lv_pmos[ids]+@n.xota.xm12a.xu1.nsg13_lv_pmos[ids]+@n.xota.xm12b.xu1.nsg13_lv_pmos[ids]+@n.xota.xm12c.xu1.nsg13_lv_pmos[ids]+@n.xota.xm12d.xu1.nsg13_lv_pmos[ids]
let i_ota = i_tail+i_pd+i_px
let i_ipr = @n.xlpr.nsg13_lv_pmos[ids]
let i_ib2 = @n.xlib2.nsg13_lv_pmos[ids]
let i_bias = -i(vdd)-100e-9-i_ota-i_ipr-i_ib2
let i_ota_high_ua = i_ota*1e6
let i_bias_ua = i_bias*1e6
let ipr_na = i_ipr*1e9
let ib2_na = i_ib2*1e9
let i_tail_na = i_tail*1e9
echo "i_ota_high_ua = $&i_ota_high_ua"
echo "i_bias_ua = $&i_bias_ua"
echo "ipr_na = $&ipr_na"
echo "ib2_na = $&ib2_na"
echo "i_tail_na = $&i_tail_na"

* idle current from a transient as well
tran 100n 200u
meas tran i_vdd_tran find i(vdd) at=200u
let i_total_tran_ua = -i_vdd_tran*1e6
echo "i_total_tran_ua = $&i_total_tran_ua"

* low mode
alter vmode dc=0
op
let i_tail = @n.xota.xmta.nsg13_lv_pmos[ids]
let i_pd = @n.xota.xm10a.xu1.nsg13_lv_pmos[ids]+@n.xota.xm10b.xu1.nsg13_lv_pmos[ids]+@n.xota.xm10c.xu1.nsg13_lv_pmos[ids]+@n.xota.xm10d.xu1.nsg13_lv_pmos[ids]+@n.xota.xm10e.xu1.nsg13_lv_pmos[ids]
let i_px = @n.xota.xm11.xu1.nsg13_lv_pmos[ids]+@n.xota.xm12a.xu1.nsg13_lv_pmos[ids]+@n.xota.xm12b.xu1.nsg13_lv_pmos[ids]+@n.xota.xm12c.xu1.nsg13_lv_pmos[ids]+@n.xota.xm12d.xu1.nsg13_lv_pmos[ids]
let i_ota_low = i_tail+i_pd+i_px
let i_ota_low_ua = i_ota_low*1e6
echo "i_ota_low_ua = $&i_ota_low_ua"
let vsd_tail_low = v(vdd)-v(xota.tail)
echo "vsd_tail_low = $&vsd_tail_low"

* VREF shift under a 10 nA load
let vref_free_mv = v(vref)*1e3
set vref_free = "$&vref_free_mv"
alter ivrefload dc=10n
op
let vref_shift_10na_mv = $vref_free - v(vref)*1e3
echo "vref_shift_10na_mv = $&vref_shift_10na_mv"

.endc
.end
