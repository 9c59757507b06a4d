* ------------------------------------------------------------------------------
* swale_dac_ref.spice  DAC bias, full-scale trim and bit drivers
* ------------------------------------------------------------------------------

.subckt swale_dac_ref iref code0 code1 code2 code3 code4 code5 code6 code7
+ fstrim0 fstrim1 fstrim2 fstrim3 vbn vbc b0 b1 b2 b3 b4 b5 b6 b7
+ bb0 bb1 bb2 bb3 bb4 bb5 bb6 bb7 vdd vss

* ------------------------------------------------------------------------------
* Input mirror
* ------------------------------------------------------------------------------
xnin      iref  iref  vss   vss sg13_hv_nmos w=50u l=10u ng=100   $ 100 fingers of 0.1 uA, 500 um2 for 0.3 % matching

* ------------------------------------------------------------------------------
* Full-scale trim
* ------------------------------------------------------------------------------
xnbase    sum   iref  vss   vss sg13_hv_nmos w=46u l=10u ng=92    $ 92 % always on
xnt0      nt0   iref  vss   vss sg13_hv_nmos w=0.5u l=10u ng=1    $ 1 % step
xnt1      nt1   iref  vss   vss sg13_hv_nmos w=1u l=10u ng=2      $ 2 %
xnt2      nt2   iref  vss   vss sg13_hv_nmos w=2u l=10u ng=4      $ 4 %
xnt3      nt3   iref  vss   vss sg13_hv_nmos w=4u l=10u ng=8      $ 8 %
xst0      nt0   ft0   sum   vss sg13_hv_nmos w=1u l=0.5u          $ series switches, under 1 uA so the drop is negligible
xst1      nt1   ft1   sum   vss sg13_hv_nmos w=1u l=0.5u
xst2      nt2   ft2   sum   vss sg13_hv_nmos w=1u l=0.5u
xst3      nt3   ft3   sum   vss sg13_hv_nmos w=1u l=0.5u
* The cascode gate is taken from vbc, which holds sum about 0.2 V under the
* input diode.  The 0.6 % ratio error this leaves is inside the trim range,
* and the iref pin stays at one VGS for the bias generator.  vbc has its own
* branch from iref, because a vbc copied from pg would give the loop a
* second operating point with no current.
xncsum    pg    vbc   sum   vss sg13_hv_nmos w=10u l=1u           $ wide, keeps sum above the VDSsat of the trim devices

* ------------------------------------------------------------------------------
* PMOS mirror to the reference leg
* ------------------------------------------------------------------------------
xpd       pg    pg    vdd   vdd sg13_hv_pmos w=20u l=5u ng=2      $ long, for output resistance and 100 um2 matching
xpref     vbn   pg    vdd   vdd sg13_hv_pmos w=20u l=5u ng=2      $ 1:1 into the reference leg

* The reference leg that xpref feeds, eight unit stacks held on into vbn, is
* drawn inside the unit array's centroid and lives in swale_dac_array.

* ------------------------------------------------------------------------------
* Cascode bias
* ------------------------------------------------------------------------------
xnbc      pb    iref  vss   vss sg13_hv_nmos w=6u l=10u ng=12     $ 12 fingers, 1.2 uA
xpb       pb    pb    vdd   vdd sg13_hv_pmos w=2.5u l=5u          $ VSG near 1.1 V at tt
xpcas     vbc   pb    vdd   vdd sg13_hv_pmos w=2.5u l=5u          $ 1:1 into the cascode bias stack
xnca      vbc   vbc   ncb   vss sg13_hv_nmos w=2u l=1u            $ copy of the unit cascode
xncb      ncb   ncb   vss   vss sg13_hv_nmos w=10u l=1u           $ sets the unit source VDS near one threshold

* ------------------------------------------------------------------------------
* Trim bit buffers
* ------------------------------------------------------------------------------
xtin0     ftb0  fstrim0 vss vss sg13_hv_nmos w=1u l=0.5u
xtip0     ftb0  fstrim0 vdd vdd sg13_hv_pmos w=2u l=0.5u
xton0     ft0   ftb0  vss   vss sg13_hv_nmos w=1u l=0.5u
xtop0     ft0   ftb0  vdd   vdd sg13_hv_pmos w=2u l=0.5u
xtin1     ftb1  fstrim1 vss vss sg13_hv_nmos w=1u l=0.5u
xtip1     ftb1  fstrim1 vdd vdd sg13_hv_pmos w=2u l=0.5u
xton1     ft1   ftb1  vss   vss sg13_hv_nmos w=1u l=0.5u
xtop1     ft1   ftb1  vdd   vdd sg13_hv_pmos w=2u l=0.5u
xtin2     ftb2  fstrim2 vss vss sg13_hv_nmos w=1u l=0.5u
xtip2     ftb2  fstrim2 vdd vdd sg13_hv_pmos w=2u l=0.5u
xton2     ft2   ftb2  vss   vss sg13_hv_nmos w=1u l=0.5u
xtop2     ft2   ftb2  vdd   vdd sg13_hv_pmos w=2u l=0.5u
xtin3     ftb3  fstrim3 vss vss sg13_hv_nmos w=1u l=0.5u
xtip3     ftb3  fstrim3 vdd vdd sg13_hv_pmos w=2u l=0.5u
xton3     ft3   ftb3  vss   vss sg13_hv_nmos w=1u l=0.5u
xtop3     ft3   ftb3  vdd   vdd sg13_hv_pmos w=2u l=0.5u

* ------------------------------------------------------------------------------
* Code bit drivers
* ------------------------------------------------------------------------------
* Both drivers rise fast and fall slowly, so a unit's two switches overlap on
* every code change.  A break leaves the cascode drain floating, which
* glitches iout and stalls the transient solver.
xdin0     bb0   code0 vss   vss sg13_hv_nmos w=0.5u l=2u      $ weak, slow fall
xdip0     bb0   code0 vdd   vdd sg13_hv_pmos w=4u l=0.5u      $ strong, fast rise
xdon0     b0    bb0   vss   vss sg13_hv_nmos w=0.5u l=2u
xdop0     b0    bb0   vdd   vdd sg13_hv_pmos w=4u l=0.5u
xdin1     bb1   code1 vss   vss sg13_hv_nmos w=0.5u l=2u
xdip1     bb1   code1 vdd   vdd sg13_hv_pmos w=4u l=0.5u
xdon1     b1    bb1   vss   vss sg13_hv_nmos w=0.5u l=2u
xdop1     b1    bb1   vdd   vdd sg13_hv_pmos w=4u l=0.5u
xdin2     bb2   code2 vss   vss sg13_hv_nmos w=0.5u l=2u
xdip2     bb2   code2 vdd   vdd sg13_hv_pmos w=4u l=0.5u
xdon2     b2    bb2   vss   vss sg13_hv_nmos w=0.5u l=2u
xdop2     b2    bb2   vdd   vdd sg13_hv_pmos w=4u l=0.5u
xdin3     bb3   code3 vss   vss sg13_hv_nmos w=0.5u l=2u
xdip3     bb3   code3 vdd   vdd sg13_hv_pmos w=4u l=0.5u
xdon3     b3    bb3   vss   vss sg13_hv_nmos w=0.5u l=2u
xdop3     b3    bb3   vdd   vdd sg13_hv_pmos w=4u l=0.5u
xdin4     bb4   code4 vss   vss sg13_hv_nmos w=0.5u l=2u
xdip4     bb4   code4 vdd   vdd sg13_hv_pmos w=4u l=0.5u
xdon4     b4    bb4   vss   vss sg13_hv_nmos w=0.5u l=2u
xdop4     b4    bb4   vdd   vdd sg13_hv_pmos w=4u l=0.5u
xdin5     bb5   code5 vss   vss sg13_hv_nmos w=0.5u l=2u
xdip5     bb5   code5 vdd   vdd sg13_hv_pmos w=4u l=0.5u
xdon5     b5    bb5   vss   vss sg13_hv_nmos w=0.5u l=2u
xdop5     b5    bb5   vdd   vdd sg13_hv_pmos w=4u l=0.5u
xdin6     bb6   code6 vss   vss sg13_hv_nmos w=0.5u l=2u
xdip6     bb6   code6 vdd   vdd sg13_hv_pmos w=4u l=0.5u
xdon6     b6    bb6   vss   vss sg13_hv_nmos w=0.5u l=2u
xdop6     b6    bb6   vdd   vdd sg13_hv_pmos w=4u l=0.5u
xdin7     bb7   code7 vss   vss sg13_hv_nmos w=0.5u l=2u
xdip7     bb7   code7 vdd   vdd sg13_hv_pmos w=4u l=0.5u
xdon7     b7    bb7   vss   vss sg13_hv_nmos w=0.5u l=2u
xdop7     b7    bb7   vdd   vdd sg13_hv_pmos w=4u l=0.5u

* The wiring of vbn, vbc and the bit lines across the array comes with the
* array's extracted netlist.

.ends swale_dac_ref
