* ngspice start-up file of the command benches (trim, startup): one thread a
* run, and ngspice's own compatibility mode. Under ngbehavior=hsa the
* temperature sweeps of the whole circuit took 16x more Newton iterations
* (80,000 against 5,000 for 27..125 C, tt), seen on this machine.
set num_threads=1
set ng_nomodcheck
