* ------------------------------------------------------------------------------
* swale_ota.spice  folded-cascode fully differential OTA
* ------------------------------------------------------------------------------

.subckt swale_ota inp inn outp outn cmc ib vdd vss

* ==============================================================================
* Bias
* ==============================================================================
* Low-voltage cascode references in both polarities. The 30 kohm drop between
* each cascode gate and its mirror gate sets about 0.25 V across every mirror
* device, and the reference stacks copy the output stacks at equal current
* density, so the output branches balance without any self-biased loop.

* NMOS reference, ib is the cascode gate vcn
xrbn  ib    vbn   vss rppd w=0.5u l=59u
xnrc  vbn   ib    nr    vss sg13_hv_nmos w=5u   l=1u
xnr   nr    vbn   vss   vss sg13_hv_nmos w=5u   l=1u

* 10 uA copy into the PMOS reference
xn1c  vcp   ib    n1    vss sg13_hv_nmos w=5u   l=1u
xn1   n1    vbn   vss   vss sg13_hv_nmos w=5u   l=1u
xrbp  vbp   vcp   vss rppd w=0.5u l=59u
xprc  vbp   vcp   pr    vdd sg13_hv_pmos w=10u  l=1u
xpr   pr    vbp   vdd   vdd sg13_hv_pmos w=10u  l=1u

* ==============================================================================
* Input pair and tail
* ==============================================================================
* 400 uA tail, 40 units of the reference at the same finger width. W/L 1000
* keeps the pair near weak inversion for gm of about 3 mS.

xntc  tail  ib    nt    vss sg13_hv_nmos w=200u l=1u   ng=40
xnt   nt    vbn   vss   vss sg13_hv_nmos w=200u l=1u   ng=40
xinp  foldn inp   tail  vss sg13_hv_nmos w=500u l=0.5u ng=50
xinn  foldp inn   tail  vss sg13_hv_nmos w=500u l=0.5u ng=50

* ==============================================================================
* Folded cascode branches
* ==============================================================================
* Each top source carries 460 uA: 200 uA for the pair, 10 uA for the
* common-mode pair and 250 uA for the output branch.

* outn side
xptn  foldn vbp   vdd   vdd sg13_hv_pmos w=460u  l=1u   ng=46
xpcn  outn  vcp   foldn vdd sg13_hv_pmos w=250u  l=1u   ng=25
xncn  outn  ib    snn   vss sg13_hv_nmos w=125u  l=1u   ng=25
xnsn  snn   vbn   vss   vss sg13_hv_nmos w=125u  l=1u   ng=25

* outp side
xptp  foldp vbp   vdd   vdd sg13_hv_pmos w=460u  l=1u   ng=46
xpcp  outp  vcp   foldp vdd sg13_hv_pmos w=250u  l=1u   ng=25
xncp  outp  ib    snp   vss sg13_hv_nmos w=125u  l=1u   ng=25
xnsp  snp   vbn   vss   vss sg13_hv_nmos w=125u  l=1u   ng=25

* ==============================================================================
* Common-mode control
* ==============================================================================
* A degenerated pair compares cmc with a local VDD/2 and pulls 10 uA from each
* fold node when balanced. Rising cmc pulls more, so the output common mode
* falls. The 30 kohm degeneration holds the common-mode loop near 1.2 MHz.

xrh1  vdd   vhalf vss rppd w=0.5u l=590u
xrh2  vhalf vss   vss rppd w=0.5u l=590u
xch   vhalf vss   cap_cmim w=20u l=20u

xct1  ct1   vbn   vss   vss sg13_hv_nmos w=10u l=1u ng=2
xct2  ct2   vbn   vss   vss sg13_hv_nmos w=10u l=1u ng=2
xrcd  ct1   ct2   vss rppd w=0.5u l=59u
xcan  foldn cmc   ct1   vss sg13_hv_nmos w=10u l=1u
xcap  foldp cmc   ct1   vss sg13_hv_nmos w=10u l=1u
xcb   vdd   vhalf ct2   vss sg13_hv_nmos w=20u l=1u ng=2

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
