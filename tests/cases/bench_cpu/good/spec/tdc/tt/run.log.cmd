cd build/signoff/crevo/spec/tdc/tt && stdbuf -oL ngspice -b run.sp
