* Pufcyc clock generator
.subckt pufcyc_clkgen VDD VSS CLK EN SMP AMPA AMPB RST QH QL CMPEN
+ TA0 TAI AIN AIN_B ACO ACO_B AFO AFO_B AR0 AR1 AR1_B AR2_B TB0 TBI BCO BCO_B BFO BFO_B
+ BR0 BR1 BR1_B BR2_B RS MIN MIN_B MOU MOU_B CCLK

* ================= ungated: enable, header, BFO =================
* EN_B is BFO_B itself: it drives the header, three drivers' sleep inputs and BFO's PMOS;
* it moves only with EN
XENBP BFO_B EN VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1
XENBN BFO_B EN VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
* BFO (the B Cf-OUT switch is on whenever EN is high): long PMOS, off in sleep
XBFOP BFO BFO_B VDD VDD sg13_lv_pmos w=2u l=0.5u ng=1
XBFON BFO BFO_B VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
* sleep header: W/L = 12/0.5: VDDG droops 66 mV during the chain at ss_cold; 12 um x 0.74 nA/um off
XHDR  VDDG BFO_B VDD VDD sg13_lv_pmos w=12u l=0.5u ng=1

* ================= gated logic (VDDG) =================
* --- clock: EN gates CLK at the first gate. The chain's gates (CK, D1, D2, BT, WO, BO) are
* twice their first sizes: drawn, their wires added 1.2 ns to the chain at ss_cold (6.67 ns
* against 6; doc/failures.md F42) ---
XCKP1 CKB CLK VDDG VDD sg13_lv_pmos w=2u l=0.13u ng=1
XCKP2 CKB EN  VDDG VDD sg13_lv_pmos w=2u l=0.13u ng=1
XCKN1 CKB CLK CKN1 VSS sg13_lv_nmos w=2u l=0.13u ng=1
XCKN2 CKN1 EN VSS  VSS sg13_lv_nmos w=2u l=0.13u ng=1
* --- delay 1: CKB through R1 (rppd, 17 kOhm, drawn as four strips) onto C1 (cap_cmim, 81 fF):
* D1 = CK delayed, shortened with the faster gates so that the gaps stay 1.1-2.5 ns;
* RC delays, so the chain's gaps follow an RC, not gate delays ---
XR1   CKB C1 VSS rppd w=0.5u l=33u
XC1   C1 VSS cap_cmim w=7.3u l=7.3u
XD1P  D1 C1 VDDG VDD sg13_lv_pmos w=2u l=0.13u ng=1
XD1N  D1 C1 VSS  VSS sg13_lv_nmos w=1u l=0.13u ng=1
XD1BP D1B D1 VDDG VDD sg13_lv_pmos w=2u l=0.13u ng=1
XD1BN D1B D1 VSS  VSS sg13_lv_nmos w=1u l=0.13u ng=1
* --- delay 2: D1B through R2 (21 kOhm, a longer gap: the closing path has fewer gates) onto
* C2: D2 = D1 delayed ---
XR2   D1B C2 VSS rppd w=0.5u l=41u
XC2   C2 VSS cap_cmim w=7.3u l=7.3u
XD2P  D2 C2 VDDG VDD sg13_lv_pmos w=2u l=0.13u ng=1
XD2N  D2 C2 VSS  VSS sg13_lv_nmos w=1u l=0.13u ng=1
* --- BT = NOR(CKB, D2) = CK & !D2: the tops forced off ---
XBTP1 BTM CKB VDDG VDD sg13_lv_pmos w=4u l=0.13u ng=1
XBTP2 BT  D2  BTM  VDD sg13_lv_pmos w=4u l=0.13u ng=1
XBTN1 BT  CKB VSS  VSS sg13_lv_nmos w=1u l=0.13u ng=1
XBTN2 BT  D2  VSS  VSS sg13_lv_nmos w=1u l=0.13u ng=1
* --- BO = D1 & !D2: every other switch forced off. WO = !BO = OR(D1B, D2), then the
* ungated NAND BO = !(WO & EN), high in sleep, drives six drivers and the latch hold ---
XWOP1 WOM D1B VDDG VDD sg13_lv_pmos w=4u l=0.13u ng=1
XWOP2 WOX D2  WOM  VDD sg13_lv_pmos w=4u l=0.13u ng=1
XWON1 WOX D1B VSS  VSS sg13_lv_nmos w=1u l=0.13u ng=1
XWON2 WOX D2  VSS  VSS sg13_lv_nmos w=1u l=0.13u ng=1
XWOIP WO WOX VDDG VDD sg13_lv_pmos w=2u l=0.13u ng=1
XWOIN WO WOX VSS  VSS sg13_lv_nmos w=1u l=0.13u ng=1
XBOP1 BO WO  VDD VDD sg13_lv_pmos w=4u l=0.13u ng=1
XBOP2 BO EN  VDD VDD sg13_lv_pmos w=4u l=0.13u ng=1
XBON1 BO WO  BOM VSS sg13_lv_nmos w=4u l=0.13u ng=1
XBON2 BOM EN VSS VSS sg13_lv_nmos w=4u l=0.13u ng=1
* --- latches: TG open only while BO is high (NMOS gate BO, PMOS gate WO), an inverter, and
* a weak keeper (0.15/1: the TG overdrives it about 20:1; it holds the node against about
* 6 nA of TG leakage at ff_hot, 0.25 V in 125 ns by estimate). BO is high in sleep, so the
* state is defined there ---
XLSN  S   BO SMP  VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XLSP  S   WO SMP  VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
XSBP  SB  S  VDDG VDD sg13_lv_pmos w=1u l=0.13u ng=1
XSBN  SB  S  VSS  VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XSKP S SB VDDG VDD sg13_lv_pmos w=0.15u l=1u ng=1
XSKN S SB VSS  VSS sg13_lv_nmos w=0.15u l=1u ng=1
XLAN  AA  BO AMPA VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XLAP  AA  WO AMPA VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
XAABP AAB AA VDDG VDD sg13_lv_pmos w=1u l=0.13u ng=1
XAABN AAB AA VSS  VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XAAKP AA AAB VDDG VDD sg13_lv_pmos w=0.15u l=1u ng=1
XAAKN AA AAB VSS  VSS sg13_lv_nmos w=0.15u l=1u ng=1
XLBN  AB  BO AMPB VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XLBP  AB  WO AMPB VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
XABBP ABB AB VDDG VDD sg13_lv_pmos w=1u l=0.13u ng=1
XABBN ABB AB VSS  VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XABKP AB ABB VDDG VDD sg13_lv_pmos w=0.15u l=1u ng=1
XABKN AB ABB VSS  VSS sg13_lv_nmos w=0.15u l=1u ng=1
XLRN  LR  BO RST  VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XLRP  LR  WO RST  VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
XRBP  RB  LR VDDG VDD sg13_lv_pmos w=1u l=0.13u ng=1
XRBN  RB  LR VSS  VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XLRKP LR RB VDDG VDD sg13_lv_pmos w=0.15u l=1u ng=1
XLRKN LR RB VSS  VSS sg13_lv_nmos w=0.15u l=1u ng=1
XLCN  LC  BO CMPEN VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XLCP  LC  WO CMPEN VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
XCEBP CEB LC VDDG VDD sg13_lv_pmos w=1u l=0.13u ng=1
XCEBN CEB LC VSS  VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XLCKP LC CEB VDDG VDD sg13_lv_pmos w=0.15u l=1u ng=1
XLCKN LC CEB VSS  VSS sg13_lv_nmos w=0.15u l=1u ng=1
* --- digit registers (design review R13): each set takes QH and QL in the BO window of the
* edge where it starts amplifying (GA = BO & AMPA, GB = BO & AMPB), and holds them while the
* other set amplifies. QH and QL are stable from about 10 ns after CLK falling (each
* comparator's hold latch), so no digit crosses the core's edge; latches as above ---
* GA = BO & AMPA (NAND and inverter, minimum-size: each drives two 0.5 um TGs)
XGAP1 GA_B BO   VDDG VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
XGAP2 GA_B AMPA VDDG VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
XGAN1 GA_B BO   GAM  VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XGAN2 GAM  AMPA VSS  VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XGAIP GA GA_B VDDG VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
XGAIN GA GA_B VSS  VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
* GB = BO & AMPB
XGBP1 GB_B BO   VDDG VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
XGBP2 GB_B AMPB VDDG VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
XGBN1 GB_B BO   GBM  VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XGBN2 GBM  AMPB VSS  VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XGBIP GB GB_B VDDG VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
XGBIN GB GB_B VSS  VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
* set A: HA = QH, LA = QL at that edge
XQHAN  HA  GA   QH VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XQHAP  HA  GA_B QH VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
XQHABP HAB HA VDDG VDD sg13_lv_pmos w=1u l=0.13u ng=1
XQHABN HAB HA VSS  VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XQHAKP HA HAB VDDG VDD sg13_lv_pmos w=0.15u l=1u ng=1
XQHAKN HA HAB VSS  VSS sg13_lv_nmos w=0.15u l=1u ng=1
XQLAN  LA  GA   QL VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XQLAP  LA  GA_B QL VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
XQLABP LAB LA VDDG VDD sg13_lv_pmos w=1u l=0.13u ng=1
XQLABN LAB LA VSS  VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XQLAKP LA LAB VDDG VDD sg13_lv_pmos w=0.15u l=1u ng=1
XQLAKN LA LAB VSS  VSS sg13_lv_nmos w=0.15u l=1u ng=1
* set B: HB = QH, LB = QL at that edge
XQHBN  HB  GB   QH VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XQHBP  HB  GB_B QH VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
XQHBBP HBB HB VDDG VDD sg13_lv_pmos w=1u l=0.13u ng=1
XQHBBN HBB HB VSS  VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XQHBKP HB HBB VDDG VDD sg13_lv_pmos w=0.15u l=1u ng=1
XQHBKN HB HBB VSS  VSS sg13_lv_nmos w=0.15u l=1u ng=1
XQLBN  LB  GB   QL VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XQLBP  LB  GB_B QL VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
XQLBBP LBB LB VDDG VDD sg13_lv_pmos w=1u l=0.13u ng=1
XQLBBN LBB LB VSS  VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XQLBKP LB LBB VDDG VDD sg13_lv_pmos w=0.15u l=1u ng=1
XQLBKN LB LBB VSS  VSS sg13_lv_nmos w=0.15u l=1u ng=1

* ================= drivers (ungated VDD, forced by EN) =================
* Opening (an NMOS gate falling) is one 0.5-1 um NMOS, closing a PMOS stack; 10-90 % at
* ss_cold: TAI opens in 0.13 ns, TA0 closes in 0.19 ns, CCLK falls in 0.34 ns.
* --- tops: NOR(x, BT, EN_B). EN_B PMOS long: a PMOS that alone holds a driver low in sleep
* leaks 8.2 nA/um at L = 0.13 um, 0.74 nA/um at L = 0.5 um (ff_hot) ---
* TA0 = !AMPA & !BT
XTA0P1 TA0M1 BFO_B VDD   VDD sg13_lv_pmos w=2u l=0.5u ng=1
XTA0P2 TA0M2 AA    TA0M1 VDD sg13_lv_pmos w=2u l=0.13u ng=1
XTA0P3 TA0   BT    TA0M2 VDD sg13_lv_pmos w=2u l=0.13u ng=1
XTA0N1 TA0 BFO_B VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XTA0N2 TA0 AA    VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XTA0N3 TA0 BT    VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
* TB0 = !AMPB & !BT
XTB0P1 TB0M1 BFO_B VDD   VDD sg13_lv_pmos w=2u l=0.5u ng=1
XTB0P2 TB0M2 AB    TB0M1 VDD sg13_lv_pmos w=2u l=0.13u ng=1
XTB0P3 TB0   BT    TB0M2 VDD sg13_lv_pmos w=2u l=0.13u ng=1
XTB0N1 TB0 BFO_B VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XTB0N2 TB0 AB    VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XTB0N3 TB0 BT    VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
* --- NOR(x, BO): BO high forces the output low in sleep; PMOS 1.5 um (12 nA off) ---
* TAI = AMPA & !BO
XTAIP1 TAIM AAB VDD  VDD sg13_lv_pmos w=1.5u l=0.13u ng=1
XTAIP2 TAI  BO  TAIM VDD sg13_lv_pmos w=1.5u l=0.13u ng=1
XTAIN1 TAI AAB VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XTAIN2 TAI BO  VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
* TBI = AMPB & !BO
XTBIP1 TBIM ABB VDD  VDD sg13_lv_pmos w=1.5u l=0.13u ng=1
XTBIP2 TBI  BO  TBIM VDD sg13_lv_pmos w=1.5u l=0.13u ng=1
XTBIN1 TBI ABB VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XTBIN2 TBI BO  VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
* AIN = SMP & !BO (two 2.5/0.5 NMOS gates, about 35 fF: wider), AIN_B = !AIN
XAINP1 AINM SB  VDD  VDD sg13_lv_pmos w=2u l=0.13u ng=1
XAINP2 AIN  BO  AINM VDD sg13_lv_pmos w=2u l=0.13u ng=1
XAINN1 AIN SB VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XAINN2 AIN BO VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
XAINBP AIN_B AIN VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XAINBN AIN_B AIN VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
* AFO = !SMP & !BO, AFO_B = !AFO
XAFOP1 AFOM S   VDD  VDD sg13_lv_pmos w=1.5u l=0.13u ng=1
XAFOP2 AFO  BO  AFOM VDD sg13_lv_pmos w=1.5u l=0.13u ng=1
XAFON1 AFO S  VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XAFON2 AFO BO VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XAFOBP AFO_B AFO VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XAFOBN AFO_B AFO VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
* BCO = !AMPB & !BO, BCO_B = !BCO
XBCOP1 BCOM AB  VDD  VDD sg13_lv_pmos w=1.5u l=0.13u ng=1
XBCOP2 BCO  BO  BCOM VDD sg13_lv_pmos w=1.5u l=0.13u ng=1
XBCON1 BCO AB VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XBCON2 BCO BO VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XBCOBP BCO_B BCO VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XBCOBN BCO_B BCO VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
* RS = RST & !BO
XRSP1 RSM RB VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XRSP2 RS  BO RSM VDD sg13_lv_pmos w=1u l=0.13u ng=1
XRSN1 RS RB VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XRSN2 RS BO VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
* --- nets that follow others (and so follow them into sleep) ---
* ACO_B = !(AFO & !AMPA), ACO = !ACO_B
XACOP1 ACO_B AFO VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XACOP2 ACO_B AAB VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XACON1 ACO_B AFO ACOM VSS sg13_lv_nmos w=1u l=0.13u ng=1
XACON2 ACOM  AAB VSS  VSS sg13_lv_nmos w=1u l=0.13u ng=1
XACOIP ACO ACO_B VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XACOIN ACO ACO_B VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
* DAC of set A from TAI (= AMPA & !BO) and its digit register: D = +1 if HA, -1 if not LA,
* else 0, decoded one-hot whatever QH and QL hold: AR2_B = !(TAI & HA),
* AR1 = TAI & !HA & LA, AR0 = TAI & !HA & !LA. The register loads while TAI is still off.
* NAND3 NMOS 1.5 times the NAND2's: three in series, the same pull-down. In sleep TAI is low:
* no path through a NAND, whatever the unpowered registers hold
XA0P1 A0N TAI VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
XA0P2 A0N HAB VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
XA0P3 A0N LAB VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
XA0N1 A0N TAI A0M VSS sg13_lv_nmos w=0.75u l=0.13u ng=1
XA0N2 A0M HAB A0L VSS sg13_lv_nmos w=0.75u l=0.13u ng=1
XA0N3 A0L LAB VSS VSS sg13_lv_nmos w=0.75u l=0.13u ng=1
XA0IP AR0 A0N VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XA0IN AR0 A0N VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XA1P1 AR1_B TAI VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XA1P2 AR1_B HAB VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XA1P3 AR1_B LA  VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XA1N1 AR1_B TAI A1M VSS sg13_lv_nmos w=1.5u l=0.13u ng=1
XA1N2 A1M   HAB A1L VSS sg13_lv_nmos w=1.5u l=0.13u ng=1
XA1N3 A1L   LA  VSS VSS sg13_lv_nmos w=1.5u l=0.13u ng=1
XA1IP AR1 AR1_B VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XA1IN AR1 AR1_B VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XA2P1 AR2_B TAI VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XA2P2 AR2_B HA  VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XA2N1 AR2_B TAI A2M VSS sg13_lv_nmos w=1u l=0.13u ng=1
XA2N2 A2M   HA  VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
* DAC of set B from TBI and HB, LB, as set A's
XB0P1 B0N TBI VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
XB0P2 B0N HBB VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
XB0P3 B0N LBB VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
XB0N1 B0N TBI B0M VSS sg13_lv_nmos w=0.75u l=0.13u ng=1
XB0N2 B0M HBB B0L VSS sg13_lv_nmos w=0.75u l=0.13u ng=1
XB0N3 B0L LBB VSS VSS sg13_lv_nmos w=0.75u l=0.13u ng=1
XB0IP BR0 B0N VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XB0IN BR0 B0N VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XB1P1 BR1_B TBI VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XB1P2 BR1_B HBB VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XB1P3 BR1_B LB  VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XB1N1 BR1_B TBI B1M VSS sg13_lv_nmos w=1.5u l=0.13u ng=1
XB1N2 B1M   HBB B1L VSS sg13_lv_nmos w=1.5u l=0.13u ng=1
XB1N3 B1L   LB  VSS VSS sg13_lv_nmos w=1.5u l=0.13u ng=1
XB1IP BR1 BR1_B VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XB1IN BR1 BR1_B VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XB2P1 BR2_B TBI VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XB2P2 BR2_B HB  VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XB2N1 BR2_B TBI B2M VSS sg13_lv_nmos w=1u l=0.13u ng=1
XB2N2 B2M   HB  VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
* comparator mux, outside the chain (CIN never floats, not even in sleep): MIN = S & EN
* (NOR with EN_B, long EN_B PMOS for sleep leakage), MOU = !MIN
XMINP1 MINM BFO_B VDD  VDD sg13_lv_pmos w=1u l=0.5u ng=1
XMINP2 MIN  SB    MINM VDD sg13_lv_pmos w=1u l=0.13u ng=1
XMINN1 MIN  BFO_B VSS  VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XMINN2 MIN  SB    VSS  VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XMINBP MIN_B MIN VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XMINBN MIN_B MIN VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XMOUP  MOU MIN VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XMOUN  MOU MIN VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XMOUBP MOU_B MOU VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XMOUBN MOU_B MOU VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
* CCLK = CMPEN & !D1 & EN (two comparator clocks, about 40 fF)
XCCP1 CCM1 BFO_B VDD  VDD sg13_lv_pmos w=3u l=0.5u ng=1
XCCP2 CCM2 CEB   CCM1 VDD sg13_lv_pmos w=3u l=0.13u ng=1
XCCP3 CCLK D1    CCM2 VDD sg13_lv_pmos w=3u l=0.13u ng=1
XCCN1 CCLK BFO_B VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XCCN2 CCLK CEB   VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XCCN3 CCLK D1    VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
.ends pufcyc_clkgen
