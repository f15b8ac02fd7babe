Sutor switch bench: on-resistance of S1, S2 and S3 over the signal range
* ==============================================================================
* switch.sp        On-resistance of the flip-around switches
* ==============================================================================
.include ../ip/sh_flip.spice
.param vdd=1.2 vddd=1.2

* ------------------------------------------------------------------------------
* Supplies and phases
* ------------------------------------------------------------------------------
* Every switch is closed at once. S1 and S3 of a side then form one path from the
* input to the output, split at the bottom plate, which is probed.
vdda   vdda  0 {vdd}
vph1   ph1   0 {vddd}
vph1b  ph1b  0 0
vph1e  ph1e  0 {vddd}
vph1eb ph1eb 0 0
vph2   ph2   0 {vddd}
vph2b  ph2b  0 0

* ------------------------------------------------------------------------------
* Signal level, 1 mV across each path
* ------------------------------------------------------------------------------
vlevel level 0 0.5
vinp   inp   level 0.5m
vinn   inn   level 0.5m
voutp  outp  level -0.5m
voutn  outn  level -0.5m
vxp    xp    level 0.5m
vxn    xn    level 0.5m
vvcmi  vcmi  level -0.5m

xdut inp inn xp xn outp outn vcmi ph1 ph1b ph1e ph1eb ph2 ph2b vdda 0 sh_flip

.control
set noaskquit

* ------------------------------------------------------------------------------
* Signal range
* ------------------------------------------------------------------------------
dc vlevel 0.29 0.79 0.005
let s1p = (v(inp) - v(xdut.bottom_p)) / (-i(vinp))
let s3p = (v(xdut.bottom_p) - v(outp)) / (-i(vinp))
let s1n = (v(inn) - v(xdut.bottom_n)) / (-i(vinn))
let s3n = (v(xdut.bottom_n) - v(outn)) / (-i(vinn))
let s2p = (v(xn) - v(vcmi)) / (-i(vxn))
let s2n = (v(xp) - v(vcmi)) / (-i(vxp))

* A vector that was never made leaves least at 0, so a wrong node fails here
* instead of reusing an old value.
if length(v(level)) <> 101
  echo Error: the dc sweep of the signal range stopped early
  quit 1
end
foreach name s1p s1n s2p s2n s3p s3n
  let least = 0
  let least = vecmin($name)
  if least <= 0
    echo Error: $name is missing or not positive so a node or a sign is wrong
    quit 1
  end
end

let worst = vecmax(s1p)
if vecmax(s1n) > worst
  let worst = vecmax(s1n)
end
set s1_figure = $&worst
let worst = vecmax(s2p)
if vecmax(s2n) > worst
  let worst = vecmax(s2n)
end
set s2_figure = $&worst
let worst = vecmax(s3p)
if vecmax(s3n) > worst
  let worst = vecmax(s3n)
end
set s3_figure = $&worst

* ------------------------------------------------------------------------------
* S2 near vcmi
* ------------------------------------------------------------------------------
dc vlevel 0.65 0.80 0.005
let s2p_vcmi = (v(xn) - v(vcmi)) / (-i(vxn))
let s2n_vcmi = (v(xp) - v(vcmi)) / (-i(vxp))
if length(v(level)) <> 31
  echo Error: the dc sweep near vcmi stopped early
  quit 1
end
foreach name s2p_vcmi s2n_vcmi
  let least = 0
  let least = vecmin($name)
  if least <= 0
    echo Error: $name is missing or not positive so a node or a sign is wrong
    quit 1
  end
end
let worst = vecmax(s2p_vcmi)
if vecmax(s2n_vcmi) > worst
  let worst = vecmax(s2n_vcmi)
end
set s2_vcmi_figure = $&worst

* ------------------------------------------------------------------------------
* Figures
* ------------------------------------------------------------------------------
echo s1_ron_ohm = $s1_figure
echo s2_ron_ohm = $s2_figure
echo s3_ron_ohm = $s3_figure
echo s2_ron_vcmi_ohm = $s2_vcmi_figure
.endc
.end
