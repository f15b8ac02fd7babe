* ==============================================================================
* sh_cmfb.spice       Switched-capacitor common-mode feedback
* ==============================================================================

.subckt sh_cmfb vdda vss sp sn ref bias ctl cp1 cp1b cp2 cp2b

* ------------------------------------------------------------------------------
* Sensing capacitors
* ------------------------------------------------------------------------------
xccp sp ctl cap_cmim w=9u l=9u  $ about 125 fF, small beside the node it senses
xccn sn ctl cap_cmim w=9u l=9u  $ matched to xccp

* ------------------------------------------------------------------------------
* Refreshed capacitors
* ------------------------------------------------------------------------------
xcsp ap bp cap_cmim w=8u l=8u  $ about 100 fF, near Cc for a fast start
xcsn an bn cap_cmim w=8u l=8u  $ matched to xcsp

* ------------------------------------------------------------------------------
* Switches
* ------------------------------------------------------------------------------
* Long channels keep these small gates conducting at mid-rail at ss_cold, where the
* reverse short-channel effect lowers the threshold. Ron only needs to be under
* 100 kohm to refresh 40 fF in one phase.
xs1a ap cp2  ref  vss  sg13_lv_nmos w=1u l=1u ng=1  $ refresh, top plate to ref
xs1b ap cp2b ref  vdda sg13_lv_pmos w=1u l=1u ng=1  $ refresh, top plate to ref
xs2a bp cp2  bias vss  sg13_lv_nmos w=1u l=1u ng=1  $ refresh, bottom plate to bias
xs2b bp cp2b bias vdda sg13_lv_pmos w=1u l=1u ng=1  $ refresh, bottom plate to bias
xs3a ap cp1  sp   vss  sg13_lv_nmos w=1u l=1u ng=1  $ share, top plate to sensed node
xs3b ap cp1b sp   vdda sg13_lv_pmos w=1u l=1u ng=1  $ share, top plate to sensed node
xs4a bp cp1  ctl  vss  sg13_lv_nmos w=1u l=1u ng=1  $ share, bottom plate to ctl
xs4b bp cp1b ctl  vdda sg13_lv_pmos w=1u l=1u ng=1  $ share, bottom plate to ctl
xs5a an cp2  ref  vss  sg13_lv_nmos w=1u l=1u ng=1  $ refresh, top plate to ref
xs5b an cp2b ref  vdda sg13_lv_pmos w=1u l=1u ng=1  $ refresh, top plate to ref
xs6a bn cp2  bias vss  sg13_lv_nmos w=1u l=1u ng=1  $ refresh, bottom plate to bias
xs6b bn cp2b bias vdda sg13_lv_pmos w=1u l=1u ng=1  $ refresh, bottom plate to bias
xs7a an cp1  sn   vss  sg13_lv_nmos w=1u l=1u ng=1  $ share, top plate to sensed node
xs7b an cp1b sn   vdda sg13_lv_pmos w=1u l=1u ng=1  $ share, top plate to sensed node
xs8a bn cp1  ctl  vss  sg13_lv_nmos w=1u l=1u ng=1  $ share, bottom plate to ctl
xs8b bn cp1b ctl  vdda sg13_lv_pmos w=1u l=1u ng=1  $ share, bottom plate to ctl
.ends sh_cmfb
