cd /work/main/build/signoff/azowellbias.sim.probe/spec/probe/typ && stdbuf -oL ngspice -b /work/main/build/signoff/azowellbias.sim.probe/spec/probe/typ/run.sp
