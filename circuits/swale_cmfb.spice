* ------------------------------------------------------------------------------
* swale_cmfb.spice  continuous-time CMFB amplifier, resistive sensing
* ------------------------------------------------------------------------------

.subckt swale_cmfb sp sn vref ctl ib vdd vss

* ==============================================================================
* Sense network
* ==============================================================================
* 1.52 Mohm per side keeps the differential load light. The plates across
* each resistor bypass the pole of the sense node with its gate and substrate
* capacitance.

xrsp  sp    cms   vss rppd w=0.5u l=3000u
xrsn  sn    cms   vss rppd w=0.5u l=3000u
xcsp  sp    cms   cap_cmim w=13u l=13u
xcsn  sn    cms   cap_cmim w=13u l=13u

* ==============================================================================
* Amplifier
* ==============================================================================
* Non-inverting gain about vref, so ctl rests near vref with no error and the
* output stays low in impedance for a fast loop. Rf/Rg sets 10, and the
* open-loop gain of the pair leaves about 7.5 at tt.

xnb   ib    ib    vss   vss sg13_hv_nmos w=5u  l=1u
xnt   tail  ib    vss   vss sg13_hv_nmos w=20u l=1u ng=4
xm1   dm    cms   tail  vss sg13_hv_nmos w=20u l=1u ng=2
xm2   ctl   fb    tail  vss sg13_hv_nmos w=20u l=1u ng=2
xp1   dm    dm    vdd   vdd sg13_hv_pmos w=10u l=1u
xp2   ctl   dm    vdd   vdd sg13_hv_pmos w=10u l=1u

* gain setting, Rf 178 kohm and Rg 20 kohm
xrf   ctl   fb    vss rppd w=0.5u l=350u
xrg   fb    vrefb vss rppd w=0.5u l=39.4u

* ==============================================================================
* Reference follower
* ==============================================================================
* Rg returns to a private copy of vref, so vref itself is a gate. Returned to
* the shared 70 kohm VCM divider, it let ctl pull VCM and the replica node
* along, which reversed the input servo loop.

xnt2  tail2 ib    vss   vss sg13_hv_nmos w=5u  l=1u
xm3   d3    vref  tail2 vss sg13_hv_nmos w=10u l=1u
xm4   vrefb vrefb tail2 vss sg13_hv_nmos w=10u l=1u
xp3   d3    d3    vdd   vdd sg13_hv_pmos w=5u  l=1u
xp4   vrefb d3    vdd   vdd sg13_hv_pmos w=5u  l=1u

* ==============================================================================
* Wire-load estimates
* ==============================================================================

cwctl ctl   vss 15f
cwcms cms   vss 5f
cwref vrefb vss 5f

.ends swale_cmfb
