* div2
.subckt div2 in_p in_n out_p out_n ib vin en vcc vdd vss

* clock coupling
* The collectors sit at vcc, so a DC-coupled clock pair would saturate. 40 fF
* series into 150 fF shunt passes about a tenth of the collector swing, which
* keeps the clock pair's forward V_BC near 0.3 V at -40 C. The shunt also swamps
* the switching base capacitance that the tank sees.
xcc_p in_p ck_p cap_cmim w=5.1u l=5.1u
xcc_n in_n ck_n cap_cmim w=5.1u l=5.1u
xcsh_p ck_p vss cap_cmim w=10u l=10u
xcsh_n ck_n vss cap_cmim w=10u l=10u

* clock bias
* 5 kohm feed from vin, a Vbe replica plus 0.15 V
xrb_p vin ck_p vss rppd w=0.5u l=9u b=0
xrb_n vin ck_n vss rppd w=0.5u l=9u b=0

* bias mirror
* 2 kohm lifts the ib node into the bias block's output range
xrlift ib ibg vss rppd w=0.5u l=3.6u b=0
xmdiode ibg ibg vss vss sg13_lv_nmos w=8u l=0.26u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u
* 1:13, about 1 mA a latch with 0.15 V across it
xmtail_m tail_m ibg vss vss sg13_lv_nmos w=104u l=0.26u ng=13 ad=16.2p as=19.0p pd=120.1u ps=136.7u
xmtail_s tail_s ibg vss vss sg13_lv_nmos w=104u l=0.26u ng=13 ad=16.2p as=19.0p pd=120.1u ps=136.7u

* enable
xinv_en enb en vdd vss sg13g2_inv_1
xmoff ibg enb vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u

* master latch, transparent while ck_p is high
* Nx=8 throughout keeps Vbe low, so the clock pair's collectors sit higher
xqck_m1 m_ea ck_p tail_m vss npn13G2 Nx=8
xqck_m2 m_eb ck_n tail_m vss npn13G2 Nx=8
xqs_m1 m_n out_n m_ea vss npn13G2 Nx=8
xqs_m2 m_p out_p m_ea vss npn13G2 Nx=8
xqh_m1 m_n m_p m_eb vss npn13G2 Nx=8
xqh_m2 m_p m_n m_eb vss npn13G2 Nx=8
* 270 ohm, 0.3 V swing, which also bounds the data pairs' forward V_BC
xrl_m1 vcc m_p vss rppd w=2u l=2u b=0
xrl_m2 vcc m_n vss rppd w=2u l=2u b=0

* slave latch, transparent while ck_n is high
xqck_s1 s_ea ck_n tail_s vss npn13G2 Nx=8
xqck_s2 s_eb ck_p tail_s vss npn13G2 Nx=8
xqs_s1 out_n m_p s_ea vss npn13G2 Nx=8
xqs_s2 out_p m_n s_ea vss npn13G2 Nx=8
xqh_s1 out_n out_p s_eb vss npn13G2 Nx=8
xqh_s2 out_p out_n s_eb vss npn13G2 Nx=8
xrl_s1 vcc out_p vss rppd w=2u l=2u b=0
xrl_s2 vcc out_n vss rppd w=2u l=2u b=0

* wire load estimate
cw_ck_p ck_p vss 3f
* wire load estimate
cw_ck_n ck_n vss 3f
* wire load estimate
cw_m_p m_p vss 4f
* wire load estimate
cw_m_n m_n vss 4f
* wire load estimate
cw_out_p out_p vss 6f
* wire load estimate
cw_out_n out_n vss 6f
* wire load estimate
cw_m_ea m_ea vss 2f
* wire load estimate
cw_m_eb m_eb vss 2f
* wire load estimate
cw_s_ea s_ea vss 2f
* wire load estimate
cw_s_eb s_eb vss 2f
* wire load estimate
cw_tail_m tail_m vss 5f
* wire load estimate
cw_tail_s tail_s vss 5f
* wire load estimate
cw_ibg ibg vss 3f
.ends div2
