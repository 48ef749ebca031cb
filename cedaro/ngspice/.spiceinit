* ngspice start-up file of the command benches (trim, startup, detector, ..):
* one thread a run, and ngspice's Spectre-compatible parse (ngbehavior=spe).
* Under spe each kit device keeps only the model bin of its own W and L when
* its subcircuit is expanded: the 1,330 kit devices of the whole circuit
* expanded in 1.8-2.7 s against 9.3-17 s with every bin copied, and the 61
* device sizes of the circuit gave the same drain currents to 15 digits
* in both modes (tt, 27 C). One seed gives another mismatch sample in each
* mode (bench trim's 20 samples at tt trimmed to other codes), so every run
* of a bench uses this one file. Not hs: under ngbehavior=hsa the
* temperature sweeps of the whole circuit took 16x more Newton iterations
* (80,000 against 5,000 for 27..125 C, tt); a trim run under spe took the
* same 3,052 as without a compatibility mode (tt).
set num_threads=1
set ng_nomodcheck
set ngbehavior=spe
