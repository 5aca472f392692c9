ug_tline alone between matched ports
.include ../../spice/ug_tline.spice
.param zl=50 dl=90
x1 a b 0 ug_tline z0={zl} deg={dl}
v1 a 0 dc 0 ac 1 portnum 1 z0 {zl}
v2 b 0 dc 0 ac 0 portnum 2 z0 {zl}
.sp lin 3 139g 141g
.control
foreach zl 50 120
  foreach dl 90 45
    alterparam zl=$zl
    alterparam dl=$dl
    reset
    run
    let loss = -db(s_2_1[1])
    let phase = -180/pi*cph(s_2_1)[1]
    echo line z0=$zl deg=$dl loss_db=$&loss phase_deg=$&phase
  end
end
.endc
.end
