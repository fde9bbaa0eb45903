* axrail_tap: supply current between the rails
Xtap vdd 0 axrail_tap
Vsupply vdd 0 {vdd}
.control
op
let supply_na = abs(i(Vsupply)) * 1e9
echo "supply_na = $&supply_na"
.endc
.end
