* ==============================================================================
* ota_sizes.spice      Sizes of the three-stage NMC OTA
* ==============================================================================
* Hand-written first cut, tuned in simulation. `make sizes` writes the design
* script's sizes of the recorded point to build/sizes, because that design
* misses rows that these sizes meet.

.param ota_w1=4u    ota_l1=0.5u ota_ng1=4           $ input pair
.param ota_w3=12u   ota_l3=0.5u ota_ng3=4           $ stage-1 loads
.param ota_w5=48u   ota_l5=1u   ota_ng5=8           $ stage-1 tail, 8 x nb1
.param ota_w6=12u   ota_l6=0.5u ota_ng6=4           $ stage-2 pair, doubled for noise
.param ota_w7=4u    ota_l7=0.3u ota_ng7=2           $ stage-2 CM-sensing loads
.param ota_w9=36u   ota_l9=1u   ota_ng9=6           $ stage-2 tail, 6 x nb2
.param ota_w8=120u  ota_l8=0.3u ota_ng8=30          $ stage-3 device, 30 x xm7, 1.5 x for noise
.param ota_w10=45u  ota_l10=0.5u ota_ng10=15        $ stage-3 sinks, at the ncm density
.param ota_cm1_w=28u ota_cm1_l=28u                  $ Cm1
.param ota_cm2_w=18.4u ota_cm2_l=18.4u              $ Cm2, 1.5 x area for noise
.param bias_nb1_w=6u bias_nb1_l=1u   bias_nb1_ng=2  $ stage-1 tail diode
.param bias_nb2_w=6u bias_nb2_l=1u   bias_nb2_ng=2  $ stage-2 tail diode
.param bias_pcm_w=8u bias_pcm_l=0.5u bias_pcm_ng=2  $ load bias diode, lower density than xm3
.param bias_ncm_w=1u bias_ncm_l=0.5u bias_ncm_ng=1  $ sink bias diode
.param bias_cmi_w=2u bias_cmi_l=0.5u bias_cmi_ng=1  $ vcmi replica diode
