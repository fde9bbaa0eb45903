* Cells with no logic: supply current between the rails
Xtap vdd 0 axrail_tap
Xfill1 vdd 0 axrail_fill_1
Xfill2 vdd 0 axrail_fill_2
Vsupply vdd 0 {vdd}
.control
op
let supply_na = abs(i(Vsupply)) * 1e9
echo "supply_na = $&supply_na"
.endc
.end
