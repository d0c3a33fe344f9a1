.subckt sampler vinp vinn trk vsp vsn vdd vss

* PMOS gate path, pass gate and one inversion
* The pass gate matches the first inversion of the NMOS path, so both switch
* halves open within 10 ps of each other.
xt1 trk vdd np vss sg13_lv_nmos w=2u l=0.13u              $ always on
xt2 trk vss np vdd sg13_lv_pmos w=4u l=0.13u ng=2
xc1 trk_b np vdd vdd sg13_lv_pmos w=18u l=0.13u ng=4      $ drives 2 x 16 um of PMOS gate, about 60 fF
xc2 trk_b np vss vss sg13_lv_nmos w=9u l=0.13u ng=2

* NMOS gate path, two inversions
xa1 na trk vdd vdd sg13_lv_pmos w=2u l=0.13u
xa2 na trk vss vss sg13_lv_nmos w=1u l=0.13u
xd1 trk_d na vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2       $ drives 2 x 2 um of NMOS gate
xd2 trk_d na vss vss sg13_lv_nmos w=2u l=0.13u

* switches
* The PMOS carries the slow corner, where the NMOS is off above about 0.65 V.
xsp1 vinp trk_d vsp vss sg13_lv_nmos w=2u l=0.13u         $ helps the low half of the range at tt and ff
xsp2 vinp trk_b vsp vdd sg13_lv_pmos w=16u l=0.13u ng=4   $ HD3 -51 dBc at tt, against -46 at 8 um
xsn1 vinn trk_d vsn vss sg13_lv_nmos w=2u l=0.13u
xsn2 vinn trk_b vsn vdd sg13_lv_pmos w=16u l=0.13u ng=4

* sampling capacitors, 100 fF
xcp vsp vss cap_cmim w=8.1u l=8.1u
xcn vsn vss cap_cmim w=8.1u l=8.1u

* wire estimate
cwtb trk_b vss 3f
cwtd trk_d vss 3f
.ends sampler
