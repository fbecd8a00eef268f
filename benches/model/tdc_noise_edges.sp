* Crevo TDC stage edges
.include @HEADER@
.include @NETLIST@
.options method=trap

* line supply
vline line 0 @LINE_VOLTS@

* a start edge, then a stop edge 200 ps behind it, as in the stages below the code
vstart start_in 0 pwl(0 0 100p 0 125p @LINE_VOLTS@)
vstop stop_in 0 pwl(0 0 300p 0 325p @LINE_VOLTS@)
xt1 start_in ts1 stop_in tp1 tq1 line 0 tdc_fall_stage
xt2 ts1 ts2 tp1 tp2 tq2 line 0 tdc_rise_stage
xt3 ts2 ts3 tp2 tp3 tq3 line 0 tdc_fall_stage
xt4 ts3 ts4 tp3 tp4 tq4 line 0 tdc_rise_stage
xt5 ts4 ts5 tp4 tp5 tq5 line 0 tdc_fall_stage
xwt1 tq1 0 cparasitic c=3f
xwt2 tq2 0 cparasitic c=3f
xwt3 tq3 0 cparasitic c=3f
xwt4 tq4 0 cparasitic c=3f
xwt5 tq5 0 cparasitic c=3f

.control
save v(ts1) v(ts2) v(ts3) v(tp1) v(tp2) v(tp3)
tran @STEP@ @STOP@ 0 @STEP@
wrdata tdc_noise_edges.txt v(ts1) v(ts2) v(ts3) v(tp1) v(tp2) v(tp3)
.endc
.end
