* Nanowatt voltage reference
* Junction areas are left to the kit's model, which computes them from w and ng.

.subckt reference rail vref nbias vss

* PMOS mirror, unit W=4 L=10 at about 3.9 nA (tt, 27 C)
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

* Start-up, on while the mirror carries less than a fraction of its settled current
* A fast fall to near 0 V can leave the core at picoamps, which grows only over tens of milliseconds, so
* sense is pulled down by a long NMOS chain with its gate on the rail rather than by leakage. The chain
* saturates near its threshold current, so settled XPS sits in triode at the rail, XIP is off and the
* path draws the chain's saturation current. The chain follows the rail's overdrive, so the path fires
* below about 3 % (ss_cold), 19 % (tt) and 38 % (ff_hot) of the settled current.
XPS sense pgate rail rail sg13_hv_pmos w=32u l=10u ng=8 $ eight units, past the inverter above 0.09 to 1.8 nA a unit
XSK1 sense rail s1 vss sg13_hv_nmos w=0.3u l=150u ng=1 $ 12 segments, W/L of 1/6000 for 0.71, 5.9 and 15 nA at the inverter threshold
XSK2 s1 rail s2 vss sg13_hv_nmos w=0.3u l=150u ng=1
XSK3 s2 rail s3 vss sg13_hv_nmos w=0.3u l=150u ng=1
XSK4 s3 rail s4 vss sg13_hv_nmos w=0.3u l=150u ng=1
XSK5 s4 rail s5 vss sg13_hv_nmos w=0.3u l=150u ng=1
XSK6 s5 rail s6 vss sg13_hv_nmos w=0.3u l=150u ng=1
XSK7 s6 rail s7 vss sg13_hv_nmos w=0.3u l=150u ng=1
XSK8 s7 rail s8 vss sg13_hv_nmos w=0.3u l=150u ng=1
XSK9 s8 rail s9 vss sg13_hv_nmos w=0.3u l=150u ng=1
XSK10 s9 rail s10 vss sg13_hv_nmos w=0.3u l=150u ng=1
XSK11 s10 rail s11 vss sg13_hv_nmos w=0.3u l=150u ng=1
XSK12 s11 rail vss vss sg13_hv_nmos w=0.3u l=150u ng=1
XCS vss sense vss vss sg13_hv_nmos w=10u l=10u ng=1 $ holds sense under the inverter threshold while the rail is below the chain's VT, against XPS's coupling to the rail
XIP start sense rail rail sg13_hv_pmos w=0.3u l=2u ng=1
XIN start sense vss vss sg13_hv_nmos w=0.3u l=2u ng=1
XSA pgate start vss vss sg13_hv_nmos w=1u l=2u ng=1 $ pulls the mirror on while the core current is low

* Wire estimates
CWVREF vref vss 10f $ wire estimate, vref runs to the comparator
CWNBIAS nbias vss 10f $ wire estimate, nbias runs to the comparator
CWPGATE pgate vss 2f $ wire estimate
CWX x vss 2f $ wire estimate
CWVGATE vgate vss 2f $ wire estimate
CWSENSE sense vss 1f $ wire estimate
CWSTART start vss 1f $ wire estimate

.ends reference
