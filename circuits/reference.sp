* Nanowatt voltage reference
* Junction areas are left to the kit's model, which computes them from w and ng.

.subckt reference rail vref nbias vss

* PMOS mirror, unit W=4 L=10
XP2 pgate pgate rail rail sg13_hv_pmos w=4u l=10u ng=1 $ diode, sets I2 of 10 nA
XP1 nbias pgate rail rail sg13_hv_pmos w=8u l=10u ng=2 $ two units, I1 = 2 x I2
XPC vref pgate rail rail sg13_hv_pmos w=8u l=10u ng=2 $ two units for the vref branch
XPG gate pgate rail rail sg13_hv_pmos w=2u l=10u ng=1 $ half a unit for the resistor gate

* Subthreshold current generator
XM1 nbias nbias vss vss sg13_hv_nmos w=1u l=10u ng=1 $ nbias diode, L long for matching
XM2 pgate nbias x vss sg13_hv_nmos w=40u l=10u ng=8 $ K = 40 against M1, with P = 2 the step is n UT ln 80

* Resistor of 10 long NMOS in triode, gate two VGS up
XR1 x gate r1 vss sg13_hv_nmos w=0.3u l=10u ng=1 $ W/L of 0.003 in all for about 20 nA at a 0.13 V step
XR2 r1 gate r2 vss sg13_hv_nmos w=0.3u l=10u ng=1
XR3 r2 gate r3 vss sg13_hv_nmos w=0.3u l=10u ng=1
XR4 r3 gate r4 vss sg13_hv_nmos w=0.3u l=10u ng=1
XR5 r4 gate r5 vss sg13_hv_nmos w=0.3u l=10u ng=1
XR6 r5 gate r6 vss sg13_hv_nmos w=0.3u l=10u ng=1
XR7 r6 gate r7 vss sg13_hv_nmos w=0.3u l=10u ng=1
XR8 r7 gate r8 vss sg13_hv_nmos w=0.3u l=10u ng=1
XR9 r8 gate r9 vss sg13_hv_nmos w=0.3u l=10u ng=1
XR10 r9 gate vss vss sg13_hv_nmos w=0.3u l=10u ng=1
XGA gate gate gmid vss sg13_hv_nmos w=1u l=2u ng=1 $ two diodes hold the gate near 1.1 V off any rail above it
XGB gmid gmid vss vss sg13_hv_nmos w=1u l=2u ng=1

* PTAT step under a long NMOS
XMC1 vref vref mc vss sg13_hv_nmos w=1.2u l=10u ng=1 $ two in series, W/L of 0.06 for 0.62 V of VGS at 20 nA
XMC2 mc vref x vss sg13_hv_nmos w=1.2u l=10u ng=1 $ and 24 um2 for matching

* Start-up, off once the resistor gate rises
XSB1 sb1 gate rail rail sg13_hv_pmos w=0.3u l=10u ng=1 $ three long in series limit the alive leak at a 2 V rail
XSB2 sb2 gate sb1 rail sg13_hv_pmos w=0.3u l=10u ng=1
XSB3 start gate sb2 rail sg13_hv_pmos w=0.3u l=10u ng=1
XSC start gate vss vss sg13_hv_nmos w=1u l=2u ng=1 $ overpowers the PMOS stack once the gate passes about 0.6 V
XSA pgate start vss vss sg13_hv_nmos w=1u l=2u ng=1 $ pulls the mirror on while the core is dead
XSD pgate vref nbias vss sg13_hv_nmos w=0.3u l=10u ng=1 $ breaks the state with x and vref floating high, off at 0.2 V of VGS once alive

* Wire estimates
CWVREF vref vss 10f $ wire estimate, vref runs to the comparator
CWNBIAS nbias vss 10f $ wire estimate, nbias runs to the comparator
CWPGATE pgate vss 2f $ wire estimate
CWX x vss 2f $ wire estimate
CWGATE gate vss 2f $ wire estimate
CWSTART start vss 1f $ wire estimate

.ends reference
