cd /work/main/build/signoff/abbrect.sim.rescheck/spec/rescheck/tt && stdbuf -oL ngspice -b /work/main/build/signoff/abbrect.sim.rescheck/spec/rescheck/tt/run.sp
