* Crevo analog top
.subckt crevo_analog VDD VSS EN XTAL RSTB CAL
+ CB4 CB3 CB2 CB1 CB0 AB3 AB2 AB1 AB0 TB5 TB4 TB3 TB2 TB1 TB0
+ FREF CKV CKR J4 J3 J2 J1 J0
+ D65 D64 D63 D62 D61 D60 D59 D58 D57 D56 D55 D54 D53 D52 D51 D50 D49 D48 D47 D46 D45 D44 D43 D42 D41 D40 D39 D38 D37 D36 D35 D34 D33 D32 D31 D30 D29 D28 D27 D26 D25 D24 D23 D22 D21 D20 D19 D18 D17 D16 D15 D14 D13 D12 D11 D10 D9 D8 D7 D6 D5 D4 D3 D2 D1 D0
+ LOP LON TP TN DITHER1 DITHER0

* bias and reference
xbias VDD VSS EN VBP VBN bias
xref VDD VSS XTAL FREF ref_buffer

* oscillator and tank
xdco VDD VSS VBP TP TN CB4 CB3 CB2 CB1 CB0 AB3 AB2 AB1 AB0 TB5 TB4 TB3 TB2 TB1 TB0 dco_core
xcoil TP TN coil

* tank taps
xckv VDD VSS TP TN CKV CKVB ckv_buffer
xdiv VDD VSS VBN TP TN IP IN QP QN divider
xlo VDD VSS VBN IP IN LOP LON lo_buffer

* phase detector
xret VDD VSS FREF CKV CKVB CKR CKR2 retime
xcnt VDD VSS CKVB CKR RSTB J4 J3 J2 J1 J0 counter
xtdc VDD VSS FREF CKR CKR2 CAL
+ D65 D64 D63 D62 D61 D60 D59 D58 D57 D56 D55 D54 D53 D52 D51 D50 D49 D48 D47 D46 D45 D44 D43 D42 D41 D40 D39 D38 D37 D36 D35 D34 D33 D32 D31 D30 D29 D28 D27 D26 D25 D24 D23 D22 D21 D20 D19 D18 D17 D16 D15 D14 D13 D12 D11 D10 D9 D8 D7 D6 D5 D4 D3 D2 D1 D0 DITHER1 DITHER0 tdc

* wire loads between blocks
* CKV and CKVB run about 150 um to the retime and counter
xwckv CKV VSS cparasitic c=15f
xwckvb CKVB VSS cparasitic c=15f
* FREF and CKR each run about 100 um to the TDC and counter
xwfref FREF VSS cparasitic c=10f
xwckr CKR VSS cparasitic c=10f
xwckr2 CKR2 VSS cparasitic c=5f
* tank to divider and ckv_buffer, about 40 um of wide metal a side
xwtp TP VSS cparasitic c=4f
xwtn TN VSS cparasitic c=4f
* divider I output to lo_buffer
xwip IP VSS cparasitic c=5f
xwin IN VSS cparasitic c=5f
.ends crevo_analog
