* Dulow tie cells, DC test: each tie output drives the inputs of 16 Dulow cells (tie_loads.sp)
* and must stay within 1 % of its rail: dulow_tiehi V(hi) >= 0.99 VDD, dulow_tielo
* V(lo) <= 0.01 VDD. DC operating point at one corner and temperature; dulow/ties.py renders
* this bench for tt, ss, ff, sf, fs x -40, 25, 85 C (build/postlayout/ties/).
*
* Run by hand: replace the placeholders (below) in this file and in tie_loads.sp, copy
*   $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit beside them (with `set num_threads=1`),
*   then PDK_ROOT=/path/to/pdk PDK=ihp-sg13g2 ngspice -b <this file>. dulow/ties.py renders
*   them into build/postlayout/ties/<case>/ (rendered benches: tie_dc.sp / tie_kick.sp there).
* Placeholders (dulow/ties.py renders them; by hand, replace them as described):
*   {CORNER_LIB}          the kit's corner library, e.g. `.lib cornerMOSlv.lib mos_ss`
*                         (found through the kit .spiceinit's sourcepath; run beside a copy of it)
*   {TEMP}                temperature, deg C
*   {VDD}                 supply, V (the library VDD, dulow/library.py)
*   {TIEHI} {TIELO}       the tie cells' extracted netlists (build/pex/dulow_tiehi.spice, ...)
*   {LOADS}               the rendered tie_loads.sp
*   {IEXTRA_HI} {IEXTRA_LO}  an extra DC load, A (0 in the stated test; the tests' just-past
*                         cases draw from hi / push into lo)
*   {NODESET}             .nodeset lines for every node (build/postlayout/ties/<case>/nodeset.sp):
*                         the initial guess of the operating point's Newton iteration. The
*                         cells' internal nodes carry fA, and from ngspice's own start the
*                         iteration does not converge at several corners; ngspice then falls
*                         back to its 'Transient op' (10 us of transient), whose values are not
*                         a DC solution. dulow/ties.py solves the tie cells and groups of the
*                         load cells alone (their input on an ideal rail) and gives their node
*                         voltages as the guess; the operating point is still solved for the
*                         whole bench, and a log with 'Transient op' in it is an error.
*   {PINS PIN=net ...}    as in tie_loads.sp

{CORNER_LIB}
.temp {TEMP}
.include {TIEHI}
.include {TIELO}
.include {LOADS}
.include {NODESET}
* Newton's relative tolerance 100x below ngspice's default: converged levels agree to ~1 uV
* whatever the initial guess (at 1e-3 they differed by up to 8 uV)
.options reltol=1e-5

VDD vdd 0 {VDD}

* dulow_tiehi -> 0 V ammeter -> 16 cell inputs
XTIEHI {PINS L_HI=hi VDD=vdd VSS=0} dulow_tiehi
VMHI hi hi_in 0
XLHI hi_in vdd vdd tiehi_load
IEXHI hi 0 {IEXTRA_HI}

* dulow_tielo -> 0 V ammeter -> 16 cell inputs
XTIELO {PINS L_LO=lo VDD=vdd VSS=0} dulow_tielo
VMLO lo lo_in 0
XLLO lo_in vdd vdd tielo_load
IEXLO vdd lo {IEXTRA_LO}

.control
op
print v(hi) v(lo) i(vmhi) i(vmlo)
print all
.endc
.end
