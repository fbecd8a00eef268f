cd build/signoff/crevo/spec/tdc/tt_sample_2 && stdbuf -oL ngspice -b run.sp
