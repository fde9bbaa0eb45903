* f = a ? b.c : d from two SDMLp cells with the parent's select falling late: second rail rises
.lib cornerMOSlv.lib mos_tt
.include ../../cells/axrail_sdmlp_1.sp
.param vdd = 1.2
.param period = 4n
.param delta = 0

* SUPPLY AND TIES
Vdd vdd 0 {vdd}
Vhi hi 0 {vdd}
Vlo lo 0 0

* INPUT PATTERN
* d, c, b and a count in binary, one cycle a step
Vpd pd 0 PULSE(0 1 {1*period} 1p 1p {1*period} {2*period})
Vpc pc 0 PULSE(0 1 {2*period} 1p 1p {2*period} {4*period})
Vpb pb 0 PULSE(0 1 {4*period} 1p 1p {4*period} {8*period})
Vpa pa 0 PULSE(0 1 {8*period} 1p 1p {8*period} {16*period})

* Rails rise bottom-up, data first, and all fall together
Ven_data en_data 0 PULSE(0 1 1.0n 50p 50p 2.55n {period})
Ven_b en_b 0 PULSE(0 1 1.5n 50p 50p 2.05n {period})
Ven_a en_a 0 PULSE(0 1 2.0n 50p 50p {1.55n + delta} {period})
Bdt dt 0 V = {vdd} * v(en_data) * (v(pd) > 0.5 ? 1 : 0)
Bdf df 0 V = {vdd} * v(en_data) * (v(pd) > 0.5 ? 0 : 1)
Bct ct 0 V = {vdd} * v(en_data) * (v(pc) > 0.5 ? 1 : 0)
Bcf cf 0 V = {vdd} * v(en_data) * (v(pc) > 0.5 ? 0 : 1)
Bbt bt 0 V = {vdd} * v(en_b) * (v(pb) > 0.5 ? 1 : 0)
Bbf bf 0 V = {vdd} * v(en_b) * (v(pb) > 0.5 ? 0 : 1)
Bat at 0 V = {vdd} * v(en_a) * (v(pa) > 0.5 ? 1 : 0)
Baf af 0 V = {vdd} * v(en_a) * (v(pa) > 0.5 ? 0 : 1)

* RAILS SWAPPED
* Every Ip input takes the child's complement rail, so each Out is its node's true value
Xn2 cf hi ct lo bt bf n2_out n2_outbar vdd 0 axrail_sdmlp_1
Xr2 n2_outbar df n2_out dt at af f2_out f2_outbar vdd 0 axrail_sdmlp_1

Cf2 f2_out 0 2f
Cf2b f2_outbar 0 2f

.control
set noaskquit
foreach late 0 20p 40p 60p 80p 120p 200p
  alterparam delta = $late
  reset
  tran 5p 64n
  let k = 0
  let second = 0
  while k < 16
    let t_eval = k * 4n + 3.5n
    let t_fall = k * 4n + 3.6n
    let t_end = k * 4n + 3.99n
    meas tran out_eval find v(f2_out) at=$&t_eval
    meas tran out_max max v(f2_out) from=$&t_fall to=$&t_end
    meas tran bar_max max v(f2_outbar) from=$&t_fall to=$&t_end
    if out_eval lt 0.6
      if out_max gt 0.6
        let second = second + 1
      end
    else
      if bar_max gt 0.6
        let second = second + 1
      end
    end
    let k = k + 1
  end
  echo "late_select = $late second_rail_rises = $&second of 16"
end
.endc
.end
