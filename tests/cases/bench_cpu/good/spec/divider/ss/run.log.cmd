cd build/signoff/crevo/spec/divider/ss && stdbuf -oL ngspice -b run.sp
