* SDMLp energy in a cycle where S evaluates and in one where SN does, schematic, data 0 on both inputs
.lib cornerMOSlv.lib mos_tt
.include ../../cells/axrail_sdmlp_1.sp
Vdd vdd 0 1.2
* cycle 1 (0-4n): S evaluates with Ip1=0, Ip2=0; cycle 2 (4-8n): SN evaluates; cycle 3: S; cycle 4: SN
Vip1n ip1n 0 PWL(0 0 0.1n 0 0.15n 1.2 3.3n 1.2 3.35n 0 4.1n 0 4.15n 1.2 7.3n 1.2 7.35n 0 8.1n 0 8.15n 1.2 11.3n 1.2 11.35n 0 12.1n 0 12.15n 1.2 15.3n 1.2 15.35n 0)
Vip2n ip2n 0 PWL(0 0 0.1n 0 0.15n 1.2 3.3n 1.2 3.35n 0 4.1n 0 4.15n 1.2 7.3n 1.2 7.35n 0 8.1n 0 8.15n 1.2 11.3n 1.2 11.35n 0 12.1n 0 12.15n 1.2 15.3n 1.2 15.35n 0)
Vip1 ip1 0 0
Vip2 ip2 0 0
Vs s 0 PWL(0 0 0.8n 0 0.85n 1.2 3.0n 1.2 3.05n 0 8.8n 0 8.85n 1.2 11.0n 1.2 11.05n 0)
Vsn sn 0 PWL(0 0 4.8n 0 4.85n 1.2 7.0n 1.2 7.05n 0 12.8n 0 12.85n 1.2 15.0n 1.2 15.05n 0)
Xd ip1 ip2 ip1n ip2n s sn out outbar vdd 0 axrail_sdmlp_1
Co out 0 5f
Cob outbar 0 5f
.control
set num_threads=1
tran 2p 16n
let p = 1.2 * (-i(Vdd)) + 1.2 * (((-i(Vs)) + abs(-i(Vs)))/2 + ((-i(Vsn)) + abs(-i(Vsn)))/2 + ((-i(Vip1n)) + abs(-i(Vip1n)))/2 + ((-i(Vip2n)) + abs(-i(Vip2n)))/2)
meas tran e1 integ p from=8n to=12n
meas tran e2 integ p from=12n to=16n
let s_cycle = e1 * 1e15
let sn_cycle = e2 * 1e15
echo "s_cycle_fj = $&s_cycle sn_cycle_fj = $&sn_cycle"
.endc
.end
