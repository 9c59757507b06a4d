* ------------------------------------------------------------------------------
* swale_ota.spice  folded-cascode fully differential OTA
* ------------------------------------------------------------------------------

.subckt swale_ota inp inn outp outn cmc ib vdd vss

* ==============================================================================
* Bias
* ==============================================================================
* Low-voltage cascode references in both polarities, fed 40 uA at ib. The
* 7.5 kohm drop between each cascode gate and its mirror gate sets about 0.25 V
* across every mirror device, and the reference stacks copy the output stacks
* at equal current density. The references set the top currents against the
* bottom ones, so their mismatch is what the common-mode loop must absorb:
* four fingers each (20 um2 and 40 um2) halve it against single fingers.

* NMOS reference, ib is the cascode gate vcn
xrbn  ib    vbn   vss rppd w=0.5u l=14.75u
xnrc  vbn   ib    nr    vss sg13_hv_nmos w=20u  l=1u   ng=4
xnr   nr    vbn   vss   vss sg13_hv_nmos w=20u  l=1u   ng=4

* 40 uA copy into the PMOS reference
xn1c  vcp   ib    n1    vss sg13_hv_nmos w=20u  l=1u   ng=4
xn1   n1    vbn   vss   vss sg13_hv_nmos w=20u  l=1u   ng=4
xrbp  vbp   vcp   vss rppd w=0.5u l=14.75u
xprc  vbp   vcp   pr    vdd sg13_hv_pmos w=40u  l=1u   ng=4
xpr   pr    vbp   vdd   vdd sg13_hv_pmos w=40u  l=1u   ng=4

* ==============================================================================
* Input pair and tail
* ==============================================================================
* 400 uA tail, ten times the reference at the same finger width. W/L 1000
* keeps the pair near weak inversion for gm of about 3 mS.

xntc  tail  ib    nt    vss sg13_hv_nmos w=200u l=1u   ng=40
xnt   nt    vbn   vss   vss sg13_hv_nmos w=200u l=1u   ng=40
xinp  foldn inp   tail  vss sg13_hv_nmos w=500u l=0.5u ng=50
xinn  foldp inn   tail  vss sg13_hv_nmos w=500u l=0.5u ng=50

* ==============================================================================
* Folded cascode branches
* ==============================================================================
* Each top source carries 450 uA: 200 uA for the pair and 250 uA for the
* output branch. 360 uA is fixed at vbp and 90 uA comes from the common-mode
* loop's mirror at dcp.

* outn side
xptn  foldn vbp   vdd   vdd sg13_hv_pmos w=360u  l=1u   ng=36
xpkn  foldn dcp   vdd   vdd sg13_hv_pmos w=90u   l=1u   ng=9
xpcn  outn  vcp   foldn vdd sg13_hv_pmos w=250u  l=1u   ng=25
xncn  outn  ib    snn   vss sg13_hv_nmos w=125u  l=1u   ng=25
xnsn  snn   vbn   vss   vss sg13_hv_nmos w=125u  l=1u   ng=25

* outp side
xptp  foldp vbp   vdd   vdd sg13_hv_pmos w=360u  l=1u   ng=36
xpkp  foldp dcp   vdd   vdd sg13_hv_pmos w=90u   l=1u   ng=9
xpcp  outp  vcp   foldp vdd sg13_hv_pmos w=250u  l=1u   ng=25
xncp  outp  ib    snp   vss sg13_hv_nmos w=125u  l=1u   ng=25
xnsp  snp   vbn   vss   vss sg13_hv_nmos w=125u  l=1u   ng=25

* ==============================================================================
* Common-mode control
* ==============================================================================
* A degenerated pair compares cmc with a local VDD/2. Its vhalf side feeds a
* PMOS diode that sets 90 uA of each top source through a mirror of 4.5, so
* rising cmc lowers the top currents and the output common mode falls. The
* loop can move each side by 90 uA, about four sigma of the top-to-bottom
* mismatch of the references over 40 samples; the earlier pair took only
* 10 uA from each fold node and left half the samples railed. The 30 kohm
* degeneration sets the loop crossing near 15 MHz with 85 deg at ss_cold.

xrh1  vdd   vhalf vss rppd w=0.5u l=590u
xrh2  vhalf vss   vss rppd w=0.5u l=590u
xch   vhalf vss   cap_cmim w=20u l=20u

xct1  ct1   vbn   vss   vss sg13_hv_nmos w=10u l=1u ng=2
xct2  ct2   vbn   vss   vss sg13_hv_nmos w=10u l=1u ng=2
xrcd  ct1   ct2   vss rppd w=0.5u l=59u
xca   vdd   cmc   ct1   vss sg13_hv_nmos w=20u l=1u ng=2
xcb   dcp   vhalf ct2   vss sg13_hv_nmos w=20u l=1u ng=2
xpcd  dcp   dcp   vdd   vdd sg13_hv_pmos w=20u l=1u ng=2

* ==============================================================================
* Wire-load estimates
* ==============================================================================

cwop  outp  vss 20f
cwon  outn  vss 20f
cwfp  foldp vss 10f
cwfn  foldn vss 10f
cwip  inp   vss 10f
cwin  inn   vss 10f

.ends swale_ota
