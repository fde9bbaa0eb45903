* SDMLp as a mux over all eight input cases: energy from the cell's VDD and into its input pins
.lib cornerMOSlv.lib mos_tt
.include ../../cells/axrail_sdmlp_1.sp
.param vdd = 1.2
.param period = 4n

Vdd vdd 0 {vdd}

* INPUT PATTERN
* Ip1, Ip2 and the select count in binary, one cycle a step
Vp1 p1 0 PULSE(0 1 {1*period} 1p 1p {1*period} {2*period})
Vp2 p2 0 PULSE(0 1 {2*period} 1p 1p {2*period} {4*period})
Vps ps 0 PULSE(0 1 {4*period} 1p 1p {4*period} {8*period})
Ven_data en_data 0 PULSE(0 1 1.0n 50p 50p 2.55n {period})
Ven_sel en_sel 0 PULSE(0 1 1.5n 50p 50p 2.05n {period})

* Each driver is an inverter from its own supply, so the charge it delivers can be counted
Bi1t i1t_in 0 V = {vdd} * (1 - v(en_data) * (v(p1) > 0.5 ? 1 : 0))
Bi1f i1f_in 0 V = {vdd} * (1 - v(en_data) * (v(p1) > 0.5 ? 0 : 1))
Bi2t i2t_in 0 V = {vdd} * (1 - v(en_data) * (v(p2) > 0.5 ? 1 : 0))
Bi2f i2f_in 0 V = {vdd} * (1 - v(en_data) * (v(p2) > 0.5 ? 0 : 1))
Bst st_in 0 V = {vdd} * (1 - v(en_sel) * (v(ps) > 0.5 ? 1 : 0))
Bsf sf_in 0 V = {vdd} * (1 - v(en_sel) * (v(ps) > 0.5 ? 0 : 1))
Vdata vdata 0 {vdd}
Vsel vsel 0 {vdd}
.subckt driver in out supply
Xp out in supply supply sg13_lv_pmos w=1.12u l=0.13u ng=1
Xn out in 0 0 sg13_lv_nmos w=0.74u l=0.13u ng=1
.ends
Xd1t i1t_in ip1 vdata driver
Xd1f i1f_in ip1n vdata driver
Xd2t i2t_in ip2 vdata driver
Xd2f i2f_in ip2n vdata driver
Xdst st_in s vsel driver
Xdsf sf_in sn vsel driver

* The same drivers with no load, so their own energy can be taken off
Vdata0 vdata0 0 {vdd}
Vsel0 vsel0 0 {vdd}
Xe1t i1t_in nc1 vdata0 driver
Xe1f i1f_in nc2 vdata0 driver
Xe2t i2t_in nc3 vdata0 driver
Xe2f i2f_in nc4 vdata0 driver
Xest st_in nc5 vsel0 driver
Xesf sf_in nc6 vsel0 driver

Xdut ip1 ip2 ip1n ip2n s sn out outbar vdd 0 axrail_sdmlp_1
Cout out 0 2f
Coutbar outbar 0 2f

.control
set noaskquit
tran 2p 32n
let p_cell = -v(vdd) * i(Vdd)
let p_sel = -v(vsel) * i(Vsel)
let p_data = -v(vdata) * i(Vdata)
let p_sel0 = -v(vsel0) * i(Vsel0)
let p_data0 = -v(vdata0) * i(Vdata0)
meas tran e_cell integ p_cell from=0 to=32n
meas tran e_sel integ p_sel from=0 to=32n
meas tran e_data integ p_data from=0 to=32n
meas tran e_sel0 integ p_sel0 from=0 to=32n
meas tran e_data0 integ p_data0 from=0 to=32n
let cell_fj = e_cell / 8 * 1e15
let sel_fj = (e_sel - e_sel0) / 8 * 1e15
let data_fj = (e_data - e_data0) / 8 * 1e15
let sel_share = sel_fj / (cell_fj + sel_fj + data_fj) * 100
echo "cell_vdd_fj = $&cell_fj"
echo "select_drivers_fj = $&sel_fj"
echo "data_drivers_fj = $&data_fj"
echo "select_share_pct = $&sel_share"
.endc
.end
