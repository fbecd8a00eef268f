* Crevo TDC stages held at points of their edges for .noise
.include @HEADER@
.include @NETLIST@
* KLU gives wrong .noise results, so this deck keeps the default solver
.options method=trap

* line supply
vline line 0 @LINE_VOLTS@

* rising-edge stage, its inputs and outputs held, loaded by the next two stages
* The sense resistors are noiseless and far below the stage's output resistance, so the noise
* across each is its node's short-circuit noise current times the resistance.
vrs rs_in 0 dc 0 ac 1
vrp rp_in 0 dc 0 ac 1
vrsh rs_hold 0 dc 0
vrph rp_hold 0 dc 0
rrs rs_hold rs1 @SENSE@ noisy=0
rrp rp_hold rp1 @SENSE@ noisy=0
xr1 rs_in rs1 rp_in rp1 rq1 line 0 tdc_rise_stage
xr2 rs1 rs2 rp1 rp2 rq2 line 0 tdc_fall_stage
xr3 rs2 rs3 rp2 rp3 rq3 line 0 tdc_rise_stage
xwr1 rq1 0 cparasitic c=3f
xwr2 rq2 0 cparasitic c=3f
xwr3 rq3 0 cparasitic c=3f

* falling-edge stage held the same way
vfs fs_in 0 dc 0 ac 1
vfp fp_in 0 dc 0 ac 1
vfsh fs_hold 0 dc 0
vfph fp_hold 0 dc 0
rfs fs_hold fs1 @SENSE@ noisy=0
rfp fp_hold fp1 @SENSE@ noisy=0
xf1 fs_in fs1 fp_in fp1 fq1 line 0 tdc_fall_stage
xf2 fs1 fs2 fp1 fp2 fq2 line 0 tdc_rise_stage
xf3 fs2 fs3 fp2 fp3 fq3 line 0 tdc_fall_stage
xwf1 fq1 0 cparasitic c=3f
xwf2 fq2 0 cparasitic c=3f
xwf3 fq3 0 cparasitic c=3f

.control
@POINTS@
.endc
.end
