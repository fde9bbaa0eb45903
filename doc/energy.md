# Energy per cycle

The energy study is not built yet. This note fixes the definition that its benches and the sizing sweep use.

The energy of one cycle is the energy drawn from the cell's VDD plus the energy delivered into every input and select pin by its drivers, over a whole pre-discharge and evaluation cycle. The drivers' own internal energy is not counted. The same definition holds for the SDMLp cell and for the static mux2, and for the least-energy sizing sweep.

The select pins carry a large share. In `benches/review/select_energy.sp` (`make review`, schematic, mos_tt, 1.2 V, 2 fF loads, the cell as a mux over all eight input cases), the cell drew 12.3 fJ a cycle from its VDD, while 5.0 fJ went into S and SN and 1.0 fJ into the data pins. A bench that integrated only the cell's VDD would leave out 27 % of the total, and a sizing sweep would not see the select energy that wider pass devices add.
