* Pufcyc switches
.subckt pufcyc_switches VDD VSS VIN OUT INN CIN VR0 VR1 VR2 A_TOP A_CS A_CF B_TOP B_CS B_CF
+ TA0 TAI AIN AIN_B ACO ACO_B AFO AFO_B AR0 AR1 AR1_B AR2_B TB0 TBI BCO BCO_B BFO BFO_B
+ BR0 BR1 BR1_B BR2_B RS MIN MIN_B MOU MOU_B
* Ron at ss, -40 C, 1.14 V, full gate drive (switches bench, R4); target Ron x load <= 2 ns
* (680 fF on a top, 340 fF on a bottom). Junctions: as = ad = W x 0.34 um,
* ps = pd = 2 (W + 0.34 um), one finger. Sleep at ff_hot (OUT and INN at VSS, VIN at 0.9 V):
* 127 nA from VIN and the references (switches bench, CI run of 1e0180d; limit 150 nA).

* ---- set A ----
* top to VR0, the sampling switch (opens first): 680 fF top, 1.0 kOhm -> 0.7 ns; its charge
* lands on a top held at VR0, so it is signal-independent (an offset). Switches that pass only
* VR0 or INN (0.3 V) are NMOS at L = 0.13 um: as good as a long one there, and 3.7 nA/um off
* at ff_hot against 25 nA/um at L = 0.5 um
XTA0  A_TOP TA0 VR0 VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* top to INN, inside the amplify loop: 1.0 kOhm
XTAI  A_TOP TAI INN VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* Cs and Cf bottoms to VIN (tracking): TG, worst 5.7 kOhm near 0.675 V -> 1.94 ns on 340 fF.
* TGs: NMOS at L = 0.5 um (the short one is off above 0.55 V at ss_cold), PMOS at L = 0.13 um
* (stronger at 0.65-0.9 V; in sleep its gate is at VDD and no terminal rises above 0.9 V);
* both halves are weak near 0.675 V
XAINS A_CS AIN VIN VSS sg13_lv_nmos w=2.5u l=0.5u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
XAINSP A_CS AIN_B VIN VDD sg13_lv_pmos w=2.5u l=0.13u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
XAINF A_CF AIN VIN VSS sg13_lv_nmos w=2.5u l=0.5u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
XAINFP A_CF AIN_B VIN VDD sg13_lv_pmos w=2.5u l=0.13u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
* Cs bottom to OUT (samples the residue): TG as the VIN switch
XACO  A_CS ACO OUT VSS sg13_lv_nmos w=2.5u l=0.5u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
XACOP A_CS ACO_B OUT VDD sg13_lv_pmos w=2.5u l=0.13u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
* Cf bottom to OUT (samples, then the feedback path while amplifying): TG as above
XAFO  A_CF AFO OUT VSS sg13_lv_nmos w=2.5u l=0.5u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
XAFOP A_CF AFO_B OUT VDD sg13_lv_pmos w=2.5u l=0.13u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
* DAC: Cs bottom to VR0 (NMOS at 0.3 V, 2.3 kOhm -> 0.46 ns), VR1 (TG at 0.6 V, 5.6 kOhm
* -> 1.1 ns), VR2 (PMOS at 0.9 V, 2.7 kOhm -> 0.54 ns)
XAR0  A_CS AR0 VR0 VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XAR1  A_CS AR1 VR1 VSS sg13_lv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XAR1P A_CS AR1_B VR1 VDD sg13_lv_pmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
XAR2P A_CS AR2_B VR2 VDD sg13_lv_pmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u

* ---- set B (as set A, with no VIN switch) ----
XTB0  B_TOP TB0 VR0 VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XTBI  B_TOP TBI INN VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XBCO  B_CS BCO OUT VSS sg13_lv_nmos w=2.5u l=0.5u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
XBCOP B_CS BCO_B OUT VDD sg13_lv_pmos w=2.5u l=0.13u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
XBFO  B_CF BFO OUT VSS sg13_lv_nmos w=2.5u l=0.5u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
XBFOP B_CF BFO_B OUT VDD sg13_lv_pmos w=2.5u l=0.13u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
XBR0  B_CS BR0 VR0 VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XBR1  B_CS BR1 VR1 VSS sg13_lv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XBR1P B_CS BR1_B VR1 VDD sg13_lv_pmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
XBR2P B_CS BR2_B VR2 VDD sg13_lv_pmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u

* ---- op-amp unity-gain reset, OUT to INN (both near 0.3 V): 2.3 kOhm ----
XRS   OUT RS INN VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* ---- comparator input mux: CIN to VIN (clock 0) or OUT (clocks 1-8) ----
* The comparators' kick-back charge drops across the mux during their decision: TGs 3/0.5
* and 3/0.13, 4.6 kOhm worst at ss_cold (switches bench); cmpn's in-circuit threshold at
* ss_cold 32 mV with 1 um TGs, 4.1 mV with these (cmp bench). A 200 fF cap on CIN did as
* well, but its load on OUT raised the up step's overshoot over 1 mV at ss_cold (settle
* 97 ns against 74 ns). In sleep CIN rests on OUT (at VSS) and MIN leaks from VIN: about
* 75 nA at ff_hot (3 um x 25 nA/um)
XMIN  CIN MIN VIN VSS sg13_lv_nmos w=3u l=0.5u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
XMINP CIN MIN_B VIN VDD sg13_lv_pmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
XMOU  CIN MOU OUT VSS sg13_lv_nmos w=3u l=0.5u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
XMOUP CIN MOU_B OUT VDD sg13_lv_pmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
.ends pufcyc_switches
