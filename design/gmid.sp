* ==============================================================================
* gmid.sp              sg13_lv gm/ID sweep in saturation
* ==============================================================================
* The corner (model section and temperature) comes from corner.inc, which
* design/tables.py writes beside a copy of this deck before each run.
.include corner.inc

* ------------------------------------------------------------------------------
* Bias
* ------------------------------------------------------------------------------
* Gate and drain voltages are magnitudes. PMOS devices sit with source and
* bulk at 0 V and negative gate and drain, so one sweep source serves both
* types. Every device is repeated at a low and a high drain voltage, where
* only its output conductance is kept.
.param vds   = 0.45
.param vdslo = 0.3
.param vdshi = 0.6
.param vsb   = 0.2

vgs    gn   0    dc 0.6
egp    gp   0    gn 0 -1

vdn    dn   0    dc {vds}
vdnl   dnl  0    dc {vdslo}
vdnh   dnh  0    dc {vdshi}
vdp    dp   0    dc {-vds}
vdpl   dpl  0    dc {-vdslo}
vdph   dph  0    dc {-vdshi}

* body-effect set: source raised by vsb, gate and drains follow
vsrc   sb   0    dc {vsb}
vgsb   gb   gn   dc {vsb}
vdb    db   0    dc {vds+vsb}
vdbl   dbl  0    dc {vdslo+vsb}
vdbh   dbh  0    dc {vdshi+vsb}

* ------------------------------------------------------------------------------
* Devices (1 um per finger, two fingers)
* ------------------------------------------------------------------------------
.subckt nset d g s l=1u
xm     d    g    s    0    sg13_lv_nmos w=2u l={l} ng=2
.ends

.subckt pset d g l=1u
xm     d    g    0    0    sg13_lv_pmos w=2u l={l} ng=2
.ends

xn1    dn   gn   0    nset  l=0.13u
xn2    dn   gn   0    nset  l=0.2u
xn3    dn   gn   0    nset  l=0.3u
xn4    dn   gn   0    nset  l=0.5u
xn5    dn   gn   0    nset  l=1u
xn6    dn   gn   0    nset  l=2u
xnl1   dnl  gn   0    nset  l=0.13u
xnl2   dnl  gn   0    nset  l=0.2u
xnl3   dnl  gn   0    nset  l=0.3u
xnl4   dnl  gn   0    nset  l=0.5u
xnl5   dnl  gn   0    nset  l=1u
xnl6   dnl  gn   0    nset  l=2u
xnh1   dnh  gn   0    nset  l=0.13u
xnh2   dnh  gn   0    nset  l=0.2u
xnh3   dnh  gn   0    nset  l=0.3u
xnh4   dnh  gn   0    nset  l=0.5u
xnh5   dnh  gn   0    nset  l=1u
xnh6   dnh  gn   0    nset  l=2u

xb1    db   gb   sb   nset  l=0.13u
xb2    db   gb   sb   nset  l=0.2u
xb3    db   gb   sb   nset  l=0.3u
xb4    db   gb   sb   nset  l=0.5u
xb5    db   gb   sb   nset  l=1u
xb6    db   gb   sb   nset  l=2u
xbl1   dbl  gb   sb   nset  l=0.13u
xbl2   dbl  gb   sb   nset  l=0.2u
xbl3   dbl  gb   sb   nset  l=0.3u
xbl4   dbl  gb   sb   nset  l=0.5u
xbl5   dbl  gb   sb   nset  l=1u
xbl6   dbl  gb   sb   nset  l=2u
xbh1   dbh  gb   sb   nset  l=0.13u
xbh2   dbh  gb   sb   nset  l=0.2u
xbh3   dbh  gb   sb   nset  l=0.3u
xbh4   dbh  gb   sb   nset  l=0.5u
xbh5   dbh  gb   sb   nset  l=1u
xbh6   dbh  gb   sb   nset  l=2u

xp1    dp   gp   pset  l=0.13u
xp2    dp   gp   pset  l=0.2u
xp3    dp   gp   pset  l=0.3u
xp4    dp   gp   pset  l=0.5u
xp5    dp   gp   pset  l=1u
xp6    dp   gp   pset  l=2u
xpl1   dpl  gp   pset  l=0.13u
xpl2   dpl  gp   pset  l=0.2u
xpl3   dpl  gp   pset  l=0.3u
xpl4   dpl  gp   pset  l=0.5u
xpl5   dpl  gp   pset  l=1u
xpl6   dpl  gp   pset  l=2u
xph1   dph  gp   pset  l=0.13u
xph2   dph  gp   pset  l=0.2u
xph3   dph  gp   pset  l=0.3u
xph4   dph  gp   pset  l=0.5u
xph5   dph  gp   pset  l=1u
xph6   dph  gp   pset  l=2u

* ------------------------------------------------------------------------------
* Sweep
* ------------------------------------------------------------------------------
.control
set num_threads=1
foreach dev xn1 xn2 xn3 xn4 xn5 xn6 xb1 xb2 xb3 xb4 xb5 xb6
  foreach q ids gm gds cgg cgsol cgdol cgd cdd cjd vth vdss sid sfl
    save @n.{$dev}.xm.nsg13_lv_nmos[{$q}]
  end
end
foreach dev xp1 xp2 xp3 xp4 xp5 xp6
  foreach q ids gm gds cgg cgsol cgdol cgd cdd cjd vth vdss sid sfl
    save @n.{$dev}.xm.nsg13_lv_pmos[{$q}]
  end
end
foreach dev xnl1 xnl2 xnl3 xnl4 xnl5 xnl6 xnh1 xnh2 xnh3 xnh4 xnh5 xnh6 xbl1 xbl2 xbl3 xbl4 xbl5 xbl6 xbh1 xbh2 xbh3 xbh4 xbh5 xbh6
  save @n.{$dev}.xm.nsg13_lv_nmos[ids] @n.{$dev}.xm.nsg13_lv_nmos[gds]
end
foreach dev xpl1 xpl2 xpl3 xpl4 xpl5 xpl6 xph1 xph2 xph3 xph4 xph5 xph6
  save @n.{$dev}.xm.nsg13_lv_pmos[ids] @n.{$dev}.xm.nsg13_lv_pmos[gds]
end
dc vgs 0.1 1.2 0.025
set filetype=ascii
write gmid.raw
quit
.endc

.end
