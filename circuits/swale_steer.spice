* ------------------------------------------------------------------------------
* swale_steer.spice  pump sources and UP/DN steering switches
* ------------------------------------------------------------------------------

.subckt swale_steer idac up dn baltrim0 baltrim1 baltrim2 baltrim3 nctl vgp vgn rep ib vdd vss

* ==============================================================================
* Cascode bias
* ==============================================================================
* Both cascode gates come from a fixed 10 uA, not from the code current, so the
* pump sources stay saturated at code 8 as well as at code 255.

* NMOS diode at ib: vnc sits about 1.6 Vov above the N sources
xrnb  rnb  vss  vss rppd w=0.5u l=39.1u
xnb   ib   ib   rnb vss sg13_hv_nmos w=1u l=3.8u
* the same 10 uA pulled through the PMOS diode gives vpc
xrnb2 rnb2 vss  vss rppd w=0.5u l=39.1u
xnb2  vpc  ib   rnb2 vss sg13_hv_nmos w=1u l=3.8u
xrpb  vdd  rpb  vss rppd w=0.5u l=39.1u
xpb   vpc  vpc  rpb vdd sg13_hv_pmos w=1u l=1.5u
xcvpc vpc  vdd  cap_cmim w=20u l=20u
xcvnc ib   vss  cap_cmim w=20u l=20u

* ==============================================================================
* PMOS mirror
* ==============================================================================
* 200 um2 of gate keeps sigma(I)/I near 0.6 % at 10 uA; 0.2 V of rppd at 319 uA
* sets the noise. Cascodes at W/L 200 keep the steering nodes near 0.2 pF.

* input, diode through its cascode
xrp0  vdd  sp0  vss rppd w=4u l=9.41u
xp0   dp0  idac sp0 vdd sg13_hv_pmos w=200u l=1u ng=20
xp0c  idac vpc  dp0 vdd sg13_hv_pmos w=100u l=0.5u ng=10

* P1: 96 % base and balance-trim legs of 0.5, 1, 2 and 4 %
xrp1  vdd  sp1  vss rppd w=4u l=9.81u
xp1   dp1  idac sp1 vdd sg13_hv_pmos w=192u l=1u ng=16
xrt0  vdd  st0  vss rppd w=0.5u l=246.6u
xpt0  dt0  idac st0 vdd sg13_hv_pmos w=1u l=1u
xst0  dp1  tb0  dt0 vdd sg13_hv_pmos w=2u l=0.45u
xrt1  vdd  st1  vss rppd w=0.5u l=123.2u
xpt1  dt1  idac st1 vdd sg13_hv_pmos w=2u l=1u
xst1  dp1  tb1  dt1 vdd sg13_hv_pmos w=2u l=0.45u
xrt2  vdd  st2  vss rppd w=0.5u l=61.5u
xpt2  dt2  idac st2 vdd sg13_hv_pmos w=4u l=1u
xst2  dp1  tb2  dt2 vdd sg13_hv_pmos w=4u l=0.45u
xrt3  vdd  st3  vss rppd w=0.5u l=30.6u
xpt3  dt3  idac st3 vdd sg13_hv_pmos w=8u l=1u
xst3  dp1  tb3  dt3 vdd sg13_hv_pmos w=8u l=0.45u
xp1c  np1  vpc  dp1 vdd sg13_hv_pmos w=100u l=0.5u ng=10

* P2
xrp2  vdd  sp2  vss rppd w=4u l=9.41u
xp2   dp2  idac sp2 vdd sg13_hv_pmos w=200u l=1u ng=20
xp2c  np2  vpc  dp2 vdd sg13_hv_pmos w=100u l=0.5u ng=10

* P3: 95 % copy feeding the N mirror, the servo adds 0 to 10 %
xrp3  vdd  sp3  vss rppd w=4u l=9.92u
xp3   dp3  idac sp3 vdd sg13_hv_pmos w=190u l=1u ng=19
xp3c  nd   vpc  dp3 vdd sg13_hv_pmos w=95u l=0.5u ng=10

* ==============================================================================
* Input common-mode servo
* ==============================================================================
* A 10 % tail split by nctl against rep. Rising nctl sends more of it into the
* N mirror, which pulls the virtual grounds down.

xrp4  vdd  sp4  vss rppd w=1u l=24u
xp4   tail idac sp4 vdd sg13_hv_pmos w=20u l=1u ng=2
xsa   vss  nctl tail vdd sg13_hv_pmos w=20u l=1u ng=2
xsb   nd   rep  tail vdd sg13_hv_pmos w=20u l=1u ng=2

* Between pulses no source reaches the virtual grounds, so a trickle of
* +-0.5 uA a side, fixed and independent of the code, keeps the servo closed at
* every code and in the operating point. Each tail mirrors a diode fed by two
* copies of the sink, so it carries twice its sink at every corner and the
* trickle pair balances with nctl on rep. Tails biased from vpc fell into
* triode and held nctl 120 mV below rep at ss, 3.0 V, 85 C.

* tail reference, two sink copies into a PMOS diode
xrkr1 skr1 vss  vss rppd w=0.5u l=783u
xkr1  vtd  ib   skr1 vss sg13_hv_nmos w=1u l=76u
xrkr2 skr2 vss  vss rppd w=0.5u l=783u
xkr2  vtd  ib   skr2 vss sg13_hv_nmos w=1u l=76u
xrtd  vdd  std  vss rppd w=0.5u l=391u
xptd  vtd  vtd  std vdd sg13_hv_pmos w=10u l=4u

* The tails run in weak inversion, where 0.13 to 0.18 V saturates them, and
* keep 0.32 V more than that at ss, 3.0 V, -40 C. Each pair has its own well
* on its tail, which takes the body effect out of its gate-source drop.
xrtp  vdd  stp  vss rppd w=0.5u l=391u
xptp  tlp  vtd  stp vdd sg13_hv_pmos w=10u l=4u
xtap  vgp  nctl tlp tlp sg13_hv_pmos w=10u l=4u
xtbp  vss  rep  tlp tlp sg13_hv_pmos w=10u l=4u
xrtn  vdd  stn  vss rppd w=0.5u l=391u
xptn  tln  vtd  stn vdd sg13_hv_pmos w=10u l=4u
xtan  vgn  nctl tln tln sg13_hv_pmos w=10u l=4u
xtbn  vss  rep  tln tln sg13_hv_pmos w=10u l=4u

* sinks
xrkp  skp  vss  vss rppd w=0.5u l=783u
xkp   vgp  ib   skp vss sg13_hv_nmos w=1u l=76u
xrkn  skn  vss  vss rppd w=0.5u l=783u
xkn   vgn  ib   skn vss sg13_hv_nmos w=1u l=76u

* ==============================================================================
* NMOS mirror
* ==============================================================================
* 288 um2 of gate for 0.6 % at 10 uA.

xrn0  sn0  vss  vss rppd w=4u l=9.41u
xn0   dn0  nd   sn0 vss sg13_hv_nmos w=144u l=2u ng=8
xn0c  nd   ib   dn0 vss sg13_hv_nmos w=72u l=1u ng=4

* N1
xrn1  sn1  vss  vss rppd w=4u l=9.41u
xn1   dn1  nd   sn1 vss sg13_hv_nmos w=144u l=2u ng=8
xn1c  nn1  ib   dn1 vss sg13_hv_nmos w=72u l=1u ng=4

* N2: 96 % base and the balance-trim legs, moving with P1
xrn2  sn2  vss  vss rppd w=4u l=9.81u
xn2   dn2  nd   sn2 vss sg13_hv_nmos w=138.24u l=2u ng=8
xru0  su0  vss  vss rppd w=0.5u l=246.6u
xnu0  du0  nd   su0 vss sg13_hv_nmos w=0.72u l=2u
xsu0  dn2  bt0  du0 vss sg13_hv_nmos w=1u l=0.45u
xru1  su1  vss  vss rppd w=0.5u l=123.2u
xnu1  du1  nd   su1 vss sg13_hv_nmos w=1.44u l=2u
xsu1  dn2  bt1  du1 vss sg13_hv_nmos w=1u l=0.45u
xru2  su2  vss  vss rppd w=0.5u l=61.5u
xnu2  du2  nd   su2 vss sg13_hv_nmos w=2.88u l=2u
xsu2  dn2  bt2  du2 vss sg13_hv_nmos w=2u l=0.45u
xru3  su3  vss  vss rppd w=0.5u l=30.6u
xnu3  du3  nd   su3 vss sg13_hv_nmos w=5.76u l=2u
xsu3  dn2  bt3  du3 vss sg13_hv_nmos w=4u l=0.45u
xn2c  nn2  ib   dn2 vss sg13_hv_nmos w=72u l=1u ng=4

* ==============================================================================
* Steering switches
* ==============================================================================
* About 0.3 V across each at 319 uA and ss, -40 C. The PMOS width trades that
* drop against the edge charge of a code-8 pulse, which grows with it.
* Dummies of 5/6 the switch width on the output side take back part of the
* edge charge. They began at half size, and 20 um lowered the code-8 pulse
* excess at ff_hot by 0.15 points where 16 um gave 0.09.
* The channel charge of the NMOS switches counts against that of the PMOS
* switches in the differential pulse. At 9 um in place of 6 um the code-8
* pulse reads +0.4 % at ff_hot and -1.8 % at ss_cold, where it read +2.4 %
* and -0.4 %, which centres the pulse over the corners.

* P1: vgp on UP, else rep
xsp1o vgp  upc  np1 vdd sg13_hv_pmos w=24u l=0.5u ng=2
xsp1r rep  upt  np1 vdd sg13_hv_pmos w=24u l=0.5u ng=2
xdp1  vgp  upt  vgp vdd sg13_hv_pmos w=20u l=0.5u
* P2: vgn on DN, else rep
xsp2o vgn  dnc  np2 vdd sg13_hv_pmos w=24u l=0.5u ng=2
xsp2r rep  dnt  np2 vdd sg13_hv_pmos w=24u l=0.5u ng=2
xdp2  vgn  dnt  vgn vdd sg13_hv_pmos w=20u l=0.5u
* N1: vgp on DN, else rep
xsn1o vgp  dnt  nn1 vss sg13_hv_nmos w=9u l=0.5u
xsn1r rep  dnc  nn1 vss sg13_hv_nmos w=9u l=0.5u
xdn1  vgp  dnc  vgp vss sg13_hv_nmos w=7.5u l=0.5u
* N2: vgn on UP, else rep
xsn2o vgn  upt  nn2 vss sg13_hv_nmos w=9u l=0.5u
xsn2r rep  upc  nn2 vss sg13_hv_nmos w=9u l=0.5u
xdn2  vgn  upc  vgn vss sg13_hv_nmos w=7.5u l=0.5u

* ==============================================================================
* UP and DN drivers
* ==============================================================================
* The complement passes an always-on transmission gate after the first
* inverter, so it arrives together with the true phase from the second.

xiu1p upi  up   vdd vdd sg13_hv_pmos w=4u l=0.45u
xiu1n upi  up   vss vss sg13_hv_nmos w=2u l=0.45u
xiu2p upt  upi  vdd vdd sg13_hv_pmos w=8u l=0.45u
xiu2n upt  upi  vss vss sg13_hv_nmos w=4u l=0.45u
xtu1p upc  vss  upi vdd sg13_hv_pmos w=4u l=0.45u
xtu1n upc  vdd  upi vss sg13_hv_nmos w=2u l=0.45u

xid1p dni  dn   vdd vdd sg13_hv_pmos w=4u l=0.45u
xid1n dni  dn   vss vss sg13_hv_nmos w=2u l=0.45u
xid2p dnt  dni  vdd vdd sg13_hv_pmos w=8u l=0.45u
xid2n dnt  dni  vss vss sg13_hv_nmos w=4u l=0.45u
xtd1p dnc  vss  dni vdd sg13_hv_pmos w=4u l=0.45u
xtd1n dnc  vdd  dni vss sg13_hv_nmos w=2u l=0.45u

* ==============================================================================
* Balance-trim bit drivers
* ==============================================================================

xib0p tb0  baltrim0 vdd vdd sg13_hv_pmos w=2u l=0.45u
xib0n tb0  baltrim0 vss vss sg13_hv_nmos w=1u l=0.45u
xib1p tb1  baltrim1 vdd vdd sg13_hv_pmos w=2u l=0.45u
xib1n tb1  baltrim1 vss vss sg13_hv_nmos w=1u l=0.45u
xib2p tb2  baltrim2 vdd vdd sg13_hv_pmos w=2u l=0.45u
xib2n tb2  baltrim2 vss vss sg13_hv_nmos w=1u l=0.45u
xib3p tb3  baltrim3 vdd vdd sg13_hv_pmos w=2u l=0.45u
xib3n tb3  baltrim3 vss vss sg13_hv_nmos w=1u l=0.45u
xjb0p bt0  tb0  vdd vdd sg13_hv_pmos w=2u l=0.45u
xjb0n bt0  tb0  vss vss sg13_hv_nmos w=1u l=0.45u
xjb1p bt1  tb1  vdd vdd sg13_hv_pmos w=2u l=0.45u
xjb1n bt1  tb1  vss vss sg13_hv_nmos w=1u l=0.45u
xjb2p bt2  tb2  vdd vdd sg13_hv_pmos w=2u l=0.45u
xjb2n bt2  tb2  vss vss sg13_hv_nmos w=1u l=0.45u
xjb3p bt3  tb3  vdd vdd sg13_hv_pmos w=2u l=0.45u
xjb3n bt3  tb3  vss vss sg13_hv_nmos w=1u l=0.45u

* ==============================================================================
* Wire-load estimates
* ==============================================================================

cw1 np1  vss 30f
cw2 np2  vss 30f
cw3 nn1  vss 30f
cw4 nn2  vss 30f
cw5 idac vss 50f
cw6 nd   vss 50f
cw7 vgp  vss 40f
cw8 vgn  vss 40f
cw9 rep  vss 80f

.ends swale_steer
