* ==============================================================================
* sh_bias.spice       Constant-gm bias, start-up and references
* ==============================================================================
.include ../design/ota_sizes.spice

.subckt sh_bias vdda vss nb1 nb2 pcm ncm vcmi ibt

* ------------------------------------------------------------------------------
* Constant-gm core
* ------------------------------------------------------------------------------
xma  na  na vss vss sg13_lv_nmos w=2u l=2u ng=1  $ long L keeps gm = 1/R in moderate inversion
xmb1 pg  na sr  vss sg13_lv_nmos w=2u l=2u ng=1  $ xmb1..4 are four xma, K = 4
xmb2 pg  na sr  vss sg13_lv_nmos w=2u l=2u ng=1  $ K = 4
xmb3 pg  na sr  vss sg13_lv_nmos w=2u l=2u ng=1  $ K = 4
xmb4 pg  na sr  vss sg13_lv_nmos w=2u l=2u ng=1  $ K = 4
xrb  sr  vss vss rppd w=1u l=31u b=0  $ sets Iref = 20 uA at tt
xpa  na  pg vdda vdda sg13_lv_pmos w=10u l=1u ng=2  $ 1:1 mirror, wide for headroom at 1.08 V
xpb  pg  pg vdda vdda sg13_lv_pmos w=10u l=1u ng=2  $ diode of the mirror

* ------------------------------------------------------------------------------
* Start-up
* ------------------------------------------------------------------------------
xps  st  pg  vdda vdda sg13_lv_pmos w=2.5u l=1u ng=1  $ 5 uA copy of the core current
xns  st  vdda vss vss  sg13_lv_nmos w=0.3u l=20u ng=1  $ weak pull-down, about 1 uA, loses once the core runs
xpk  na  st  vdda vdda sg13_lv_pmos w=1u l=0.5u ng=1   $ kicks current into xma while st is low

* ------------------------------------------------------------------------------
* Bias outputs
* ------------------------------------------------------------------------------
xp1  nb1 pg vdda vdda sg13_lv_pmos w=10u l=1u ng=2  $ 20 uA copy
xd1  nb1 nb1 vss vss sg13_lv_nmos w={bias_nb1_w} l={bias_nb1_l} ng={bias_nb1_ng}  $ reference of the stage-1 tail
xp2  nb2 pg vdda vdda sg13_lv_pmos w=10u l=1u ng=2  $ 20 uA copy
xd2  nb2 nb2 vss vss sg13_lv_nmos w={bias_nb2_w} l={bias_nb2_l} ng={bias_nb2_ng}  $ reference of the stage-2 tail
xp3  ncm pg vdda vdda sg13_lv_pmos w=10u l=1u ng=2  $ 20 uA copy
xd3  ncm ncm vss vss sg13_lv_nmos w={bias_ncm_w} l={bias_ncm_l} ng={bias_ncm_ng}  $ stage-3 sinks' density, so ctl2 rests near ncm
xn4  pcm na vss vss sg13_lv_nmos w=2u l=2u ng=1  $ 20 uA copy of xma
xd4  pcm pcm vdda vdda sg13_lv_pmos w={bias_pcm_w} l={bias_pcm_l} ng={bias_pcm_ng}  $ below the loads' density, which puts o1 under vcmi for stage-2 headroom

* ------------------------------------------------------------------------------
* Input common mode
* ------------------------------------------------------------------------------
xp5  vcmi pg vdda vdda sg13_lv_pmos w=10u l=1u ng=2  $ 20 uA copy
xd5  vcmi vcmi sv vss sg13_lv_nmos w={bias_cmi_w} l={bias_cmi_l} ng={bias_cmi_ng}  $ input pair's L, so vcmi tracks its Vgs
xrv  sv   vss vss rppd w=1u l=34u b=0  $ 0.17 V at tt (0.11 cold, 0.23 hot) under the replica, for the tail's Vds
xcv  vcmi vss cap_cmim w=30u l=30u  $ holds vcmi against the top-plate switch's charge

* ------------------------------------------------------------------------------
* Test copy
* ------------------------------------------------------------------------------
xp6  ibt pg vdda vdda sg13_lv_pmos w=5u l=1u ng=1  $ 10 uA copy for the tester
.ends sh_bias
