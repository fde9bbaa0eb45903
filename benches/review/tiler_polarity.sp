* f = a ? b.c : d from two SDMLp cells, wired as the plan says and with the rails swapped
.lib cornerMOSlv.lib mos_tt
.include ../../cells/axrail_sdmlp_1.sp
.param vdd = 1.2
.param period = 4n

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
Ven_a en_a 0 PULSE(0 1 2.0n 50p 50p 1.55n {period})
Bdt dt 0 V = {vdd} * v(en_data) * (v(pd) > 0.5 ? 1 : 0)
Bdf df 0 V = {vdd} * v(en_data) * (v(pd) > 0.5 ? 0 : 1)
Bct ct 0 V = {vdd} * v(en_data) * (v(pc) > 0.5 ? 1 : 0)
Bcf cf 0 V = {vdd} * v(en_data) * (v(pc) > 0.5 ? 0 : 1)
Bbt bt 0 V = {vdd} * v(en_b) * (v(pb) > 0.5 ? 1 : 0)
Bbf bf 0 V = {vdd} * v(en_b) * (v(pb) > 0.5 ? 0 : 1)
Bat at 0 V = {vdd} * v(en_a) * (v(pa) > 0.5 ? 1 : 0)
Baf af 0 V = {vdd} * v(en_a) * (v(pa) > 0.5 ? 0 : 1)

* AS PLANNED
* Node n = b ? c : 0 with literal c as a wire; the root reads n's Out as the true rail
Xn1 ct lo cf hi bt bf n1_out n1_outbar vdd 0 axrail_sdmlp_1
Xr1 n1_out dt n1_outbar df at af f1_out f1_outbar vdd 0 axrail_sdmlp_1

* RAILS SWAPPED
* Every Ip input takes the child's complement rail, so each Out is its node's true value
Xn2 cf hi ct lo bt bf n2_out n2_outbar vdd 0 axrail_sdmlp_1
Xr2 n2_outbar df n2_out dt at af f2_out f2_outbar vdd 0 axrail_sdmlp_1

Cf1 f1_out 0 2f
Cf1b f1_outbar 0 2f
Cf2 f2_out 0 2f
Cf2b f2_outbar 0 2f

.control
set noaskquit
tran 5p 64n
let k = 0
let planned_wrong = 0
let swapped_wrong = 0
while k < 16
  let t = k * 4n + 3.5n
  let a = floor(k / 8) % 2
  let b = floor(k / 4) % 2
  let c = floor(k / 2) % 2
  let d = k % 2
  let expected = a * b * c + (1 - a) * d
  meas tran v1 find v(f1_out) at=$&t
  meas tran v2 find v(f2_out) at=$&t
  let got1 = v1 gt 0.6
  let got2 = v2 gt 0.6
  if got1 ne expected
    let planned_wrong = planned_wrong + 1
    echo "planned wiring: a=$&a b=$&b c=$&c d=$&d gives $&got1, f is $&expected"
  end
  if got2 ne expected
    let swapped_wrong = swapped_wrong + 1
  end
  let k = k + 1
end
echo "planned_wrong = $&planned_wrong"
echo "swapped_wrong = $&swapped_wrong"
.endc
.end
