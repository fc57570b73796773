* =============================================================================
* detector.inc    silicon photomultiplier equivalent for the benches
* =============================================================================
*
* One fired cell: its current source goes from F to ground in the deck,
* beside the diode capacitance and behind the quench resistor. The cathode
* is read, so a photon draws current out of Y. The other cells are the
* deck's lumped capacitor {cdet}.

.subckt sipm_cell Y F
Rq  Y  F  200k    $ quench, 4.4 ns with Cd
Cd  F  0  22f     $ 320 pF over 14,400 cells
.ends sipm_cell
