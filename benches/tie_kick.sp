* Dulow tie cells, coupling kick: a full-swing aggressor edge (0 -> VDD at T1, VDD -> 0 at T2,
* each edge TEDGE long) couples through CC onto each tie output, which drives the same 16 Dulow
* cell inputs as in tie_dc.sp. The stated test (ss, 25 C, CC = 1 fF): the output moves less
* than VDD/4 and is back within 1 % of its rail within 100 us after each edge, and stays there.
* Transient; chgtol far below ngspice's default (the charges are ~1e-16 C); one ngspice thread.
*
* Run by hand: replace the placeholders (below) in this file and in tie_loads.sp, copy
*   $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit beside them (with `set num_threads=1`),
*   then PDK_ROOT=/path/to/pdk PDK=ihp-sg13g2 ngspice -b <this file>. dulow/ties.py renders
*   them into build/postlayout/ties/<case>/ (rendered benches: tie_dc.sp / tie_kick.sp there).
* Placeholders (dulow/ties.py renders them; by hand, replace them as described):
*   {CORNER_LIB} {TEMP} {VDD} {TIEHI} {TIELO} {LOADS} {NODESET} {PINS ...}   as in tie_dc.sp
*                         (the nodeset guides the transient's initial operating point)
*   {CC_HI} {CC_LO}       the coupling capacitors onto hi and lo, F (1e-15 in the stated test)
*   {T1} {T2} {TSTOP}     the rising edge's start, the falling edge's start, the end of the run, s
*   {T1_END} {T2_END}     the edges' ends (T1 + TEDGE, T2 + TEDGE; TEDGE = 1 ns), s
*   {TSTEP}               the largest time step, s
*   {VLO_HI} {VHI_HI}     the 1 % band of hi: 0.99 VDD and 1.01 VDD
*   {VLO_LO} {VHI_LO}     the 1 % band of lo: -0.01 VDD and 0.01 VDD
* Measured per tie and edge (r: the rising edge's window T1..T2, f: the falling edge's T2..TSTOP):
*   <tie>_pre_<e>    the level just before the edge
*   <tie>_max_<e>, <tie>_min_<e>   the extremes in the window
*   <tie>_dn_<e>, <tie>_up_<e>     the last crossing of the band's lower / upper edge
*   <tie>_end_<e>    the level at the end of the window

{CORNER_LIB}
.temp {TEMP}
.include {TIEHI}
.include {TIELO}
.include {LOADS}
.include {NODESET}
.options chgtol=1e-20 abstol=1e-15

VDD vdd 0 {VDD}
VAGG agg 0 PWL(0 0 {T1} 0 {T1_END} {VDD} {T2} {VDD} {T2_END} 0)

* dulow_tiehi and its 16 cell inputs, kicked through CKHI
XTIEHI {PINS L_HI=hi VDD=vdd VSS=0} dulow_tiehi
VMHI hi hi_in 0
XLHI hi_in vdd vdd tiehi_load
CKHI agg hi {CC_HI}

* dulow_tielo and its 16 cell inputs, kicked through CKLO
XTIELO {PINS L_LO=lo VDD=vdd VSS=0} dulow_tielo
VMLO lo lo_in 0
XLLO lo_in vdd vdd tielo_load
CKLO agg lo {CC_LO}

.tran {TSTEP} {TSTOP} 0 {TSTEP}

.meas tran hi_pre_r FIND v(hi) AT={T1}
.meas tran hi_max_r MAX v(hi) FROM={T1} TO={T2}
.meas tran hi_min_r MIN v(hi) FROM={T1} TO={T2}
.meas tran hi_dn_r WHEN v(hi)={VLO_HI} CROSS=LAST FROM={T1} TO={T2}
.meas tran hi_up_r WHEN v(hi)={VHI_HI} CROSS=LAST FROM={T1} TO={T2}
.meas tran hi_end_r FIND v(hi) AT={T2}
.meas tran hi_pre_f FIND v(hi) AT={T2}
.meas tran hi_max_f MAX v(hi) FROM={T2} TO={TSTOP}
.meas tran hi_min_f MIN v(hi) FROM={T2} TO={TSTOP}
.meas tran hi_dn_f WHEN v(hi)={VLO_HI} CROSS=LAST FROM={T2} TO={TSTOP}
.meas tran hi_up_f WHEN v(hi)={VHI_HI} CROSS=LAST FROM={T2} TO={TSTOP}
.meas tran hi_end_f FIND v(hi) AT={TSTOP}

.meas tran lo_pre_r FIND v(lo) AT={T1}
.meas tran lo_max_r MAX v(lo) FROM={T1} TO={T2}
.meas tran lo_min_r MIN v(lo) FROM={T1} TO={T2}
.meas tran lo_dn_r WHEN v(lo)={VLO_LO} CROSS=LAST FROM={T1} TO={T2}
.meas tran lo_up_r WHEN v(lo)={VHI_LO} CROSS=LAST FROM={T1} TO={T2}
.meas tran lo_end_r FIND v(lo) AT={T2}
.meas tran lo_pre_f FIND v(lo) AT={T2}
.meas tran lo_max_f MAX v(lo) FROM={T2} TO={TSTOP}
.meas tran lo_min_f MIN v(lo) FROM={T2} TO={TSTOP}
.meas tran lo_dn_f WHEN v(lo)={VLO_LO} CROSS=LAST FROM={T2} TO={TSTOP}
.meas tran lo_up_f WHEN v(lo)={VHI_LO} CROSS=LAST FROM={T2} TO={TSTOP}
.meas tran lo_end_f FIND v(lo) AT={TSTOP}
.end
