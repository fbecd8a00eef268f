cd build/signoff/crevo/spec/divider/tt && stdbuf -oL ngspice -b run.sp
