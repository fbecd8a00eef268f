cd build/signoff/crevo/spec/tdc/tt_sample_1 && stdbuf -oL ngspice -b run.sp
