* S against SN evaluations of axrail_sdmlp_1 and axrail_sdmlps_1: energy a cycle, data held alike
.lib cornerMOSlv.lib mos_tt
.include ../../cells/axrail_sdmlp_1.sp
.include ../../cells/axrail_sdmlps_1.sp
.param vdd = 1.2
.param period = 4n

* CYCLES
* A first cycle to settle, then S and SN evaluations with both data inputs low, then with both high.
* ps picks S (1) or SN (0) and pd is the data on Ip1 and Ip2, each changing at the start of a cycle.
Vps ps 0 PWL(0 1 8n 1 8.001n 0 12n 0 12.001n 1 16n 1 16.001n 0)
Vpd pd 0 PWL(0 0 12n 0 12.001n 1)
Ven_data en_data 0 PULSE(0 1 1.0n 50p 50p 2.55n {period})
Ven_sel en_sel 0 PULSE(0 1 1.5n 50p 50p 2.05n {period})

* DRIVERS
* Return-to-zero rails, each from an inverter on a supply of its own, so the charge it delivers is counted
.subckt driver in out supply
Xp out in supply supply sg13_lv_pmos w=1.12u l=0.13u ng=1
Xn out in 0 0 sg13_lv_nmos w=0.74u l=0.13u ng=1
.ends
Bdt dt 0 V = {vdd} * (1 - v(en_data) * (v(pd) > 0.5 ? 1 : 0))
Bdf df 0 V = {vdd} * (1 - v(en_data) * (v(pd) > 0.5 ? 0 : 1))
Bst st 0 V = {vdd} * (1 - v(en_sel) * (v(ps) > 0.5 ? 1 : 0))
Bsf sf 0 V = {vdd} * (1 - v(en_sel) * (v(ps) > 0.5 ? 0 : 1))
.subckt bench dt df st sf supply ip1 ip1n ip2 ip2n s sn
X1t dt ip1 supply driver
X1f df ip1n supply driver
X2t dt ip2 supply driver
X2f df ip2n supply driver
Xst st s supply driver
Xsf sf sn supply driver
.ends

* DEVICES UNDER TEST
Vref ref 0 {vdd}
Vref_drive ref_drive 0 {vdd}
Vsym sym 0 {vdd}
Vsym_drive sym_drive 0 {vdd}
Xref_bench dt df st sf ref_drive r1 r1n r2 r2n rs rsn bench
Xsym_bench dt df st sf sym_drive y1 y1n y2 y2n ys ysn bench
Xref r1 r2 r1n r2n rs rsn ref_out ref_outbar ref 0 axrail_sdmlp_1
Xsym y1 y2 y1n y2n ys ysn sym_out sym_outbar sym 0 axrail_sdmlps_1
Cref_out ref_out 0 2f
Cref_outbar ref_outbar 0 2f
Csym_out sym_out 0 2f
Csym_outbar sym_outbar 0 2f

.control
set noaskquit
tran 2p 20n
let p_ref = -v(ref) * i(Vref) - v(ref_drive) * i(Vref_drive)
let p_sym = -v(sym) * i(Vsym) - v(sym_drive) * i(Vsym_drive)
meas tran ref_s0 integ p_ref from=4n to=8n
meas tran ref_sn0 integ p_ref from=8n to=12n
meas tran ref_s1 integ p_ref from=12n to=16n
meas tran ref_sn1 integ p_ref from=16n to=20n
meas tran sym_s0 integ p_sym from=4n to=8n
meas tran sym_sn0 integ p_sym from=8n to=12n
meas tran sym_s1 integ p_sym from=12n to=16n
meas tran sym_sn1 integ p_sym from=16n to=20n
let ref_low = (ref_s0 - ref_sn0) * 1e15
let ref_high = (ref_s1 - ref_sn1) * 1e15
let sym_low = (sym_s0 - sym_sn0) * 1e15
let sym_high = (sym_s1 - sym_sn1) * 1e15
let ref_cycle = (ref_s0 + ref_sn0 + ref_s1 + ref_sn1) / 4 * 1e15
let sym_cycle = (sym_s0 + sym_sn0 + sym_s1 + sym_sn1) / 4 * 1e15
echo "sdmlp_s_less_sn_data_low_fj = $&ref_low"
echo "sdmlp_s_less_sn_data_high_fj = $&ref_high"
echo "sdmlps_s_less_sn_data_low_fj = $&sym_low"
echo "sdmlps_s_less_sn_data_high_fj = $&sym_high"
echo "sdmlp_cycle_fj = $&ref_cycle"
echo "sdmlps_cycle_fj = $&sym_cycle"
.endc
.end
