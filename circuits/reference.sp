* Nanowatt voltage reference
* Junction areas are left to the kit's model, which computes them from w and ng.

.subckt reference rail vref nbias vss

* PMOS mirror, unit W=4 L=10 at about 3.4 nA (tt, 27 C)
XP2 pgate pgate rail rail sg13_hv_pmos w=4u l=10u ng=1 $ diode, one unit into M2
XP1 nbias pgate rail rail sg13_hv_pmos w=8u l=10u ng=2 $ two units, I1 = 2 x I2
XPC vgate pgate rail rail sg13_hv_pmos w=8u l=10u ng=2 $ two units for the resistor gate branch
XPO vref pgate rail rail sg13_hv_pmos w=8u l=10u ng=2 $ two units for the vref branch

* PTAT step at x, weak-inversion pair
XM1 nbias nbias vss vss sg13_hv_nmos w=1u l=10u ng=1 $ nbias diode, L long for matching
XM2 pgate nbias x vss sg13_hv_nmos w=40u l=10u ng=8 $ K = 40 against M1, with P = 2 the step is about n UT ln 80

* Resistor of five long NMOS in triode, gate on vgate
* The gate sits on the PTAT step plus a moderate-inversion VGS, so the rise of the overdrive with
* temperature offsets the fall of the mobility and the core current comes out PTAT.
XR1 x vgate r1 vss sg13_hv_nmos w=0.8u l=10u ng=1 $ W/L of 0.016 in all for about 17 nA at the 0.13 V step
XR2 r1 vgate r2 vss sg13_hv_nmos w=0.8u l=10u ng=1
XR3 r2 vgate r3 vss sg13_hv_nmos w=0.8u l=10u ng=1
XR4 r3 vgate r4 vss sg13_hv_nmos w=0.8u l=10u ng=1
XR5 r4 vgate vss vss sg13_hv_nmos w=0.8u l=10u ng=1

* Resistor gate, four long NMOS on the step
XC1 vgate vgate c1 vss sg13_hv_nmos w=2u l=10u ng=1 $ W/L of 0.05 in all puts vgate near 0.75 V, 0.2 V under a 1.0 V rail at ss_cold
XC2 c1 vgate c2 vss sg13_hv_nmos w=2u l=10u ng=1
XC3 c2 vgate c3 vss sg13_hv_nmos w=2u l=10u ng=1
XC4 c3 vgate x vss sg13_hv_nmos w=2u l=10u ng=1

* Output, PTAT step under a long NMOS pair
XO1 vref vref o1 vss sg13_hv_nmos w=1.2u l=20u ng=1 $ two in series, W/L of 0.03 for 0.65 V of VGS at 7 nA
XO2 o1 vref x vss sg13_hv_nmos w=1.2u l=20u ng=1 $ and 48 um2 for matching

* Start-up, on only while the mirror carries no current
* sense is held low by the leakage of XSL alone, so any live mirror current lifts it to the rail.
XPS sense pgate rail rail sg13_hv_pmos w=4u l=10u ng=1 $ one unit, nanoamps against picoamps of leakage
XSL sense vss vss vss sg13_hv_nmos w=4u l=0.5u ng=1 $ off device, its leakage beats that of an off XPS
XIP start sense rail rail sg13_hv_pmos w=0.3u l=2u ng=1
XIN start sense vss vss sg13_hv_nmos w=0.3u l=2u ng=1
XSA pgate start vss vss sg13_hv_nmos w=1u l=2u ng=1 $ pulls the mirror on while the core is dead

* Wire estimates
CWVREF vref vss 10f $ wire estimate, vref runs to the comparator
CWNBIAS nbias vss 10f $ wire estimate, nbias runs to the comparator
CWPGATE pgate vss 2f $ wire estimate
CWX x vss 2f $ wire estimate
CWVGATE vgate vss 2f $ wire estimate
CWSENSE sense vss 1f $ wire estimate
CWSTART start vss 1f $ wire estimate

.ends reference
