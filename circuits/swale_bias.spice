* ------------------------------------------------------------------------------
* swale_bias.spice  bias current copies and VCM divider
* ------------------------------------------------------------------------------

.subckt swale_bias iref ib_dac ib_ota ib_cmo ib_cmi ib_rep ib_steer vcm vdd vss

* ==============================================================================
* NMOS input mirror
* ==============================================================================
* The cascode gates sit one resistor drop (about 0.45 V) above the mirror
* gates, so each branch biases its own cascode and nothing needs a start-up.

xrin   iref  ngate vss rppd w=0.5u l=87u                 $ 45 kohm, 0.45 V at 10 uA
xnc1   ngate iref  ns1 vss sg13_hv_nmos w=8u  l=1u       $ cascode, low VGS for headroom
xn1    ns1   ngate vss vss sg13_hv_nmos w=14u l=10u      $ 140 um2 for matching, 0.37 V overdrive
xnc2   pcasc iref  ns2 vss sg13_hv_nmos w=8u  l=1u       $ matches xnc1
xn2    ns2   ngate vss vss sg13_hv_nmos w=14u l=10u      $ matches xn1

* ==============================================================================
* PMOS reference and outputs
* ==============================================================================

xrp    pgate pcasc vss rppd w=0.5u l=87u                 $ 45 kohm, same drop as xrin
xpc0   pgate pcasc ps0 vdd sg13_hv_pmos w=20u l=1u       $ cascode, low VSG for headroom
xp0    ps0   pgate vdd vdd sg13_hv_pmos w=24u l=6u       $ 144 um2 for matching, 0.4 V overdrive

* DAC reference branch first, beside the diode, because it sets full scale
xp1    ps1   pgate vdd vdd sg13_hv_pmos w=24u l=6u       $ matches xp0
xpc1   ib_dac pcasc ps1 vdd sg13_hv_pmos w=20u l=1u      $ cascode, holds 10 uA over supply
xp2    ps2   pgate vdd vdd sg13_hv_pmos w=96u l=6u ng=4  $ four of xp0, 40 uA for the OTA references
xpc2   ib_ota pcasc ps2 vdd sg13_hv_pmos w=80u l=1u ng=4 $ four of xpc1
xp3    ps3   pgate vdd vdd sg13_hv_pmos w=24u l=6u       $ matches xp0
xpc3   ib_cmo pcasc ps3 vdd sg13_hv_pmos w=20u l=1u      $ matches xpc1
xp4    ps4   pgate vdd vdd sg13_hv_pmos w=24u l=6u       $ matches xp0
xpc4   ib_cmi pcasc ps4 vdd sg13_hv_pmos w=20u l=1u      $ matches xpc1
xp5    ps5   pgate vdd vdd sg13_hv_pmos w=24u l=6u       $ matches xp0
xpc5   ib_rep pcasc ps5 vdd sg13_hv_pmos w=20u l=1u      $ matches xpc1
xp6    ps6   pgate vdd vdd sg13_hv_pmos w=24u l=6u       $ matches xp0
xpc6   ib_steer pcasc ps6 vdd sg13_hv_pmos w=20u l=1u    $ matches xpc1

* ==============================================================================
* Divider enable
* ==============================================================================
* The divider is the only branch that does not die with iref, so it is
* switched off by this detector when the input mirror carries no current.

xnen   enb   ngate vss vss sg13_hv_nmos w=14u l=10u      $ sinks up to 10 uA with iref present
xpen   enb   vss   vdd vdd sg13_hv_pmos w=0.5u l=40u     $ weak pull-up, under 2 uA
xpinv  en    enb   vdd vdd sg13_hv_pmos w=1u  l=0.5u     $ static inverter
xninv  en    enb   vss vss sg13_hv_nmos w=0.5u l=0.5u    $ static inverter

* ==============================================================================
* VCM divider
* ==============================================================================
* Both switches are wide enough that their on-resistance (under 0.3 kohm)
* shifts vcm by less than 1 mV against the 280 kohm string.

xpsw   dtop  enb   vdd vdd sg13_hv_pmos w=20u l=0.5u     $ supply switch
xru1   dtop  du    vss rppd w=0.5u l=135u                $ upper half, 2 x 70 kohm
xru2   du    vcm   vss rppd w=0.5u l=135u
xrl1   vcm   dl    vss rppd w=0.5u l=135u                $ lower half, same as upper
xrl2   dl    dbot  vss rppd w=0.5u l=135u
xnsw   dbot  en    vss vss sg13_hv_nmos w=8u l=0.5u      $ ground switch

* Split decoupling keeps vcm at half the supply during supply steps
xcvd   vdd   vcm   cap_cmim w=36u l=36u                  $ 1.9 pF
xcvs   vcm   vss   cap_cmim w=36u l=36u                  $ 1.9 pF

* ==============================================================================
* Wire-load estimates
* ==============================================================================

cw_dac ib_dac vss 20f
cw_ota ib_ota vss 20f
cw_cmo ib_cmo vss 20f
cw_cmi ib_cmi vss 20f
cw_rep ib_rep vss 20f
cw_str ib_steer vss 20f
cw_vcm vcm    vss 50f

.ends swale_bias
