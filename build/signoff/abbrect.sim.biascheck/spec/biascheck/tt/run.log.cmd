cd /work/main/build/signoff/abbrect.sim.biascheck/spec/biascheck/tt && stdbuf -oL ngspice -b /work/main/build/signoff/abbrect.sim.biascheck/spec/biascheck/tt/run.sp
