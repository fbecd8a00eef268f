cd build/signoff/crevo/spec/divider/ff && stdbuf -oL ngspice -b run.sp
