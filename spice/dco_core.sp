* DCO core
.subckt dco_core VDD VSS VBP TP TN CB4 CB3 CB2 CB1 CB0 AB3 AB2 AB1 AB0 TB5 TB4 TB3 TB2 TB1 TB0

* Cross-couple the NMOS and PMOS pairs
XMN1 TP TN VSS VSS sg13_lv_nmos w=245u l=0.2u ng=49 $ 1.75 times the first cut, so the core needs less voltage and leaves more to the tail at ss, and L of 0.2 um for a lower threshold. Wider pairs pushed more at tt, through their capacitance changing with the swing
XMN2 TN TP VSS VSS sg13_lv_nmos w=245u l=0.2u ng=49 $ same as XMN1
XMP1 TP TN TAIL TAIL sg13_lv_pmos w=420u l=0.13u ng=84 $ wide, for a low gate-source drop, for the same reason as XMN1
XMP2 TN TP TAIL TAIL sg13_lv_pmos w=420u l=0.13u ng=84 $ same as XMP1

* Bias the tail from VBP
XMT TAIL VBP VDD VDD sg13_lv_pmos w=1040u l=4u ng=130 $ 1.7 mA, where the tail keeps its headroom at ss, and 4 um long for a high output resistance, since the supply moves its drain
XCT TAIL VSS cap_cmim w=36u l=36u $ 1.9 pF for the second harmonic, returned to VSS so that it takes no current from the supply ripple. More settles too slowly for the short decks

* Fix the tank capacitance
XCF TP TN cap_cmim w=16.5u l=16.5u $ 410 fF, sets mid band near 3.6 GHz beside the wider pairs

* Estimate the wire loads
XWP TP VSS cparasitic c=15f $ about 100 um of wide tank strap a side
XWN TN VSS cparasitic c=15f $ same as XWP
XWT TAIL VSS cparasitic c=20f $ tail strap across both pairs

* Switch the coarse bank, a cmim pair and a switch a bit
XCP4 TP CP4 cap_cmim w=6u l=96.79u $ 16 units of 55 fF, about 20 MHz a unit at 3.6 GHz
XCN4 TN CN4 cap_cmim w=6u l=96.79u $ same as XCP4
XSW4 CP4 GATE4 CN4 VSS sg13_lv_nmos w=256u l=0.13u ng=64 $ 16 units of 16 um, on-state Q near 30 at 3.1 GHz
XRP4 CP4 LEVEL4 VSS rppd w=0.5u l=38u $ 20 kOhm, holds the open switch reverse biased at little tank loss
XRN4 CN4 LEVEL4 VSS rppd w=0.5u l=38u $ same as XRP4
XCP3 TP CP3 cap_cmim w=6u l=48.37u $ 8 units of 55 fF, about 20 MHz a unit at 3.6 GHz
XCN3 TN CN3 cap_cmim w=6u l=48.37u $ same as XCP3
XSW3 CP3 GATE3 CN3 VSS sg13_lv_nmos w=128u l=0.13u ng=32 $ 8 units of 16 um, on-state Q near 30 at 3.1 GHz
XRP3 CP3 LEVEL3 VSS rppd w=0.5u l=38u $ 20 kOhm, holds the open switch reverse biased at little tank loss
XRN3 CN3 LEVEL3 VSS rppd w=0.5u l=38u $ same as XRP3
XCP2 TP CP2 cap_cmim w=6u l=24.16u $ 4 units of 55 fF, about 20 MHz a unit at 3.6 GHz
XCN2 TN CN2 cap_cmim w=6u l=24.16u $ same as XCP2
XSW2 CP2 GATE2 CN2 VSS sg13_lv_nmos w=64u l=0.13u ng=16 $ 4 units of 16 um, on-state Q near 30 at 3.1 GHz
XRP2 CP2 LEVEL2 VSS rppd w=0.5u l=38u $ 20 kOhm, holds the open switch reverse biased at little tank loss
XRN2 CN2 LEVEL2 VSS rppd w=0.5u l=38u $ same as XRP2
XCP1 TP CP1 cap_cmim w=6u l=12.05u $ 2 units of 55 fF, about 20 MHz a unit at 3.6 GHz
XCN1 TN CN1 cap_cmim w=6u l=12.05u $ same as XCP1
XSW1 CP1 GATE1 CN1 VSS sg13_lv_nmos w=32u l=0.13u ng=8 $ 2 units of 16 um, on-state Q near 30 at 3.1 GHz
XRP1 CP1 LEVEL1 VSS rppd w=0.5u l=38u $ 20 kOhm, holds the open switch reverse biased at little tank loss
XRN1 CN1 LEVEL1 VSS rppd w=0.5u l=38u $ same as XRP1
XCP0 TP CP0 cap_cmim w=6u l=6u $ 1 unit of 55 fF, about 20 MHz a unit at 3.6 GHz
XCN0 TN CN0 cap_cmim w=6u l=6u $ same as XCP0
XSW0 CP0 GATE0 CN0 VSS sg13_lv_nmos w=16u l=0.13u ng=4 $ 1 unit of 16 um, on-state Q near 30 at 3.1 GHz
XRP0 CP0 LEVEL0 VSS rppd w=0.5u l=38u $ 20 kOhm, holds the open switch reverse biased at little tank loss
XRN0 CN0 LEVEL0 VSS rppd w=0.5u l=38u $ same as XRP0

* Tune with the acquisition varactors
XVAP3 TP ACTL3 TP VSS sg13_lv_nmos w=31u l=0.3u ng=8 rfmode=1 $ eight units, trimmed in the running DCO so that code 8 lands near one unit above code 7
XVAN3 TN ACTL3 TN VSS sg13_lv_nmos w=31u l=0.3u ng=8 rfmode=1 $ same as XVAP3
XVAP2 TP ACTL2 TP VSS sg13_lv_nmos w=14.55u l=0.3u ng=4 rfmode=1 $ four units, trimmed with bit 3
XVAN2 TN ACTL2 TN VSS sg13_lv_nmos w=14.55u l=0.3u ng=4 rfmode=1 $ same as XVAP2
XVAP1 TP ACTL1 TP VSS sg13_lv_nmos w=5.87u l=0.3u ng=2 rfmode=1 $ two units, same correction as bit 0
XVAN1 TN ACTL1 TN VSS sg13_lv_nmos w=5.87u l=0.3u ng=2 rfmode=1 $ same as XVAP1
XVAP0 TP ACTL0 TP VSS sg13_lv_nmos w=2.935u l=0.3u ng=1 rfmode=1 $ one unit of 4.2 MHz, narrower than a quarter of bit 2 because the kit lengthens rf devices under three fingers
XVAN0 TN ACTL0 TN VSS sg13_lv_nmos w=2.935u l=0.3u ng=1 rfmode=1 $ same as XVAP0

* Tune with the tracking varactors, 0.22 um fingers of 150 kHz
XVTP5 TP TCTL5 TP VSS sg13_lv_nmos w=8.4u l=0.13u ng=32 rfmode=1 $ 32 fingers, widened so that code 32 lands one unit above code 31
XVTN5 TN TCTL5 TN VSS sg13_lv_nmos w=8.4u l=0.13u ng=32 rfmode=1 $ same as XVTP5
XVTP4 TP TCTL4 TP VSS sg13_lv_nmos w=3.75u l=0.13u ng=16 rfmode=1 $ 16 fingers, widened 6 % for the same reason
XVTN4 TN TCTL4 TN VSS sg13_lv_nmos w=3.75u l=0.13u ng=16 rfmode=1 $ same as XVTP4
XVTP3 TP TCTL3 TP VSS sg13_lv_nmos w=1.76u l=0.13u ng=8 rfmode=1 $ eight fingers
XVTN3 TN TCTL3 TN VSS sg13_lv_nmos w=1.76u l=0.13u ng=8 rfmode=1 $ same as XVTP3
XVTP2 TP TCTL2 TP VSS sg13_lv_nmos w=0.88u l=0.13u ng=4 rfmode=1 $ four fingers
XVTN2 TN TCTL2 TN VSS sg13_lv_nmos w=0.88u l=0.13u ng=4 rfmode=1 $ same as XVTP2
XVTP1 TP TCTL1 TP VSS sg13_lv_nmos w=1.1u l=0.13u ng=5 rfmode=1 $ five fingers against the three of XVTQ1, a net two
XVTN1 TN TCTL1 TN VSS sg13_lv_nmos w=1.1u l=0.13u ng=5 rfmode=1 $ same as XVTP1
XVTQ1 TP TBAR1 TP VSS sg13_lv_nmos w=0.66u l=0.13u ng=3 rfmode=1 $ switches the other way, since no device under three fingers is small enough
XVTR1 TN TBAR1 TN VSS sg13_lv_nmos w=0.66u l=0.13u ng=3 rfmode=1 $ same as XVTQ1
XVTP0 TP TCTL0 TP VSS sg13_lv_nmos w=0.88u l=0.13u ng=4 rfmode=1 $ four fingers against the three of XVTQ0, a net one
XVTN0 TN TCTL0 TN VSS sg13_lv_nmos w=0.88u l=0.13u ng=4 rfmode=1 $ same as XVTP0
XVTQ0 TP TBAR0 TP VSS sg13_lv_nmos w=0.66u l=0.13u ng=3 rfmode=1 $ switches the other way, since no device under three fingers is small enough
XVTR0 TN TBAR0 TN VSS sg13_lv_nmos w=0.66u l=0.13u ng=3 rfmode=1 $ same as XVTQ0

* Drive the banks from the quiet rail
XRAIL VDD VSS QUIET dco_rail
XDRIVE QUIET VSS CB4 CB3 CB2 CB1 CB0 AB3 AB2 AB1 AB0 TB5 TB4 TB3 TB2 TB1 TB0 GATE4 GATE3 GATE2 GATE1 GATE0 LEVEL4 LEVEL3 LEVEL2 LEVEL1 LEVEL0 ACTL3 ACTL2 ACTL1 ACTL0 TCTL5 TCTL4 TCTL3 TCTL2 TCTL1 TCTL0 TBAR1 TBAR0 dco_drivers

.ends dco_core

* Quiet rail
.subckt dco_rail VDD VSS QUIET
XR VDD QUIET VSS rppd w=0.5u l=77u $ 40 kOhm
XC QUIET VSS cap_cmim w=163u l=163u $ 40 pF, a pole near 100 kHz and 125 kHz with low passives, so a 10 MHz ripple reaches the banks 100 times smaller
.ends dco_rail

* Bank drivers
.subckt dco_drivers VDD VSS CB4 CB3 CB2 CB1 CB0 AB3 AB2 AB1 AB0 TB5 TB4 TB3 TB2 TB1 TB0 GATE4 GATE3 GATE2 GATE1 GATE0 LEVEL4 LEVEL3 LEVEL2 LEVEL1 LEVEL0 ACTL3 ACTL2 ACTL1 ACTL0 TCTL5 TCTL4 TCTL3 TCTL2 TCTL1 TCTL0 TBAR1 TBAR0

* Drive the coarse switches, gate then bias level
XDN4 GATE4 CB4 VSS VSS sg13_lv_nmos w=0.3u l=0.5u $ 0.5 um long, so the largest switch gate takes 5 ns
XDP4 GATE4 CB4 VDD VDD sg13_lv_pmos w=0.6u l=0.5u $ twice XDN4, for equal edges
XLN4 LEVEL4 GATE4 VSS VSS sg13_lv_nmos w=0.3u l=0.5u $ same as XDN4
XLP4 LEVEL4 GATE4 VDD VDD sg13_lv_pmos w=0.6u l=0.5u $ same as XDP4
XDN3 GATE3 CB3 VSS VSS sg13_lv_nmos w=0.3u l=0.5u $ 0.5 um long, so the largest switch gate takes 5 ns
XDP3 GATE3 CB3 VDD VDD sg13_lv_pmos w=0.6u l=0.5u $ twice XDN3, for equal edges
XLN3 LEVEL3 GATE3 VSS VSS sg13_lv_nmos w=0.3u l=0.5u $ same as XDN3
XLP3 LEVEL3 GATE3 VDD VDD sg13_lv_pmos w=0.6u l=0.5u $ same as XDP3
XDN2 GATE2 CB2 VSS VSS sg13_lv_nmos w=0.3u l=0.5u $ 0.5 um long, so the largest switch gate takes 5 ns
XDP2 GATE2 CB2 VDD VDD sg13_lv_pmos w=0.6u l=0.5u $ twice XDN2, for equal edges
XLN2 LEVEL2 GATE2 VSS VSS sg13_lv_nmos w=0.3u l=0.5u $ same as XDN2
XLP2 LEVEL2 GATE2 VDD VDD sg13_lv_pmos w=0.6u l=0.5u $ same as XDP2
XDN1 GATE1 CB1 VSS VSS sg13_lv_nmos w=0.3u l=0.5u $ 0.5 um long, so the largest switch gate takes 5 ns
XDP1 GATE1 CB1 VDD VDD sg13_lv_pmos w=0.6u l=0.5u $ twice XDN1, for equal edges
XLN1 LEVEL1 GATE1 VSS VSS sg13_lv_nmos w=0.3u l=0.5u $ same as XDN1
XLP1 LEVEL1 GATE1 VDD VDD sg13_lv_pmos w=0.6u l=0.5u $ same as XDP1
XDN0 GATE0 CB0 VSS VSS sg13_lv_nmos w=0.3u l=0.5u $ 0.5 um long, so the largest switch gate takes 5 ns
XDP0 GATE0 CB0 VDD VDD sg13_lv_pmos w=0.6u l=0.5u $ twice XDN0, for equal edges
XLN0 LEVEL0 GATE0 VSS VSS sg13_lv_nmos w=0.3u l=0.5u $ same as XDN0
XLP0 LEVEL0 GATE0 VDD VDD sg13_lv_pmos w=0.6u l=0.5u $ same as XDP0

* Drive the varactor gates
XAN3 ACTL3 AB3 VSS VSS sg13_lv_nmos w=0.3u l=0.5u $ 0.5 um long, edges of 0.2 to 2 ns with the bit size
XAP3 ACTL3 AB3 VDD VDD sg13_lv_pmos w=0.6u l=0.5u $ twice XAN3, for equal edges
XAN2 ACTL2 AB2 VSS VSS sg13_lv_nmos w=0.3u l=0.5u $ 0.5 um long, edges of 0.2 to 2 ns with the bit size
XAP2 ACTL2 AB2 VDD VDD sg13_lv_pmos w=0.6u l=0.5u $ twice XAN2, for equal edges
XAN1 ACTL1 AB1 VSS VSS sg13_lv_nmos w=0.3u l=0.5u $ 0.5 um long, edges of 0.2 to 2 ns with the bit size
XAP1 ACTL1 AB1 VDD VDD sg13_lv_pmos w=0.6u l=0.5u $ twice XAN1, for equal edges
XAN0 ACTL0 AB0 VSS VSS sg13_lv_nmos w=0.3u l=0.5u $ 0.5 um long, edges of 0.2 to 2 ns with the bit size
XAP0 ACTL0 AB0 VDD VDD sg13_lv_pmos w=0.6u l=0.5u $ twice XAN0, for equal edges
XTN5 TCTL5 TB5 VSS VSS sg13_lv_nmos w=0.3u l=0.5u $ 0.5 um long, edges of 0.2 to 2 ns with the bit size
XTP5 TCTL5 TB5 VDD VDD sg13_lv_pmos w=0.6u l=0.5u $ twice XTN5, for equal edges
XTN4 TCTL4 TB4 VSS VSS sg13_lv_nmos w=0.3u l=0.5u $ 0.5 um long, edges of 0.2 to 2 ns with the bit size
XTP4 TCTL4 TB4 VDD VDD sg13_lv_pmos w=0.6u l=0.5u $ twice XTN4, for equal edges
XTN3 TCTL3 TB3 VSS VSS sg13_lv_nmos w=0.3u l=0.5u $ 0.5 um long, edges of 0.2 to 2 ns with the bit size
XTP3 TCTL3 TB3 VDD VDD sg13_lv_pmos w=0.6u l=0.5u $ twice XTN3, for equal edges
XTN2 TCTL2 TB2 VSS VSS sg13_lv_nmos w=0.3u l=0.5u $ 0.5 um long, edges of 0.2 to 2 ns with the bit size
XTP2 TCTL2 TB2 VDD VDD sg13_lv_pmos w=0.6u l=0.5u $ twice XTN2, for equal edges
XTN1 TCTL1 TB1 VSS VSS sg13_lv_nmos w=0.3u l=0.5u $ 0.5 um long, edges of 0.2 to 2 ns with the bit size
XTP1 TCTL1 TB1 VDD VDD sg13_lv_pmos w=0.6u l=0.5u $ twice XTN1, for equal edges
XTN0 TCTL0 TB0 VSS VSS sg13_lv_nmos w=0.3u l=0.5u $ 0.5 um long, edges of 0.2 to 2 ns with the bit size
XTP0 TCTL0 TB0 VDD VDD sg13_lv_pmos w=0.6u l=0.5u $ twice XTN0, for equal edges
XBN1 TBAR1 TCTL1 VSS VSS sg13_lv_nmos w=0.3u l=0.5u $ inverts TCTL1 for XVTQ1 and XVTR1
XBP1 TBAR1 TCTL1 VDD VDD sg13_lv_pmos w=0.6u l=0.5u $ twice XBN1
XBN0 TBAR0 TCTL0 VSS VSS sg13_lv_nmos w=0.3u l=0.5u $ inverts TCTL0 for XVTQ0 and XVTR0
XBP0 TBAR0 TCTL0 VDD VDD sg13_lv_pmos w=0.6u l=0.5u $ twice XBN0

.ends dco_drivers
