* EUCLOS hyst bench (first version): comparator + bias; inn held at a fixed level through a
* real source impedance, inp ramped slowly up and down through one, at hysteresis codes 0..7
* in one transient (code pins change while inp rests at the bottom and out is low).
* Ramp 0.05 mV/ns over inn -/+ 14 mV; a window of 1200 ns per code.
* Prints loop_cK_mv (width at code K), step_min_mv and step_max_mv (over the 7 code steps).
* A figure is printed only when every measure it uses has succeeded (each meas starts from a
* sentinel and is checked). Levels: inn = 2/3 vdd, near the zero level at every corner; a later
* version drives inp from the real string taps at the levels of threshold codes 0, 8 and 15.
Vdd vdd 0 {vdd}
* the 10 uA reference current from vdd into iref
Iref vdd iref 10u
Xb vdd 0 iref nb ncgm id_sq is_str is_dum bias
* bias outputs into resistive stand-ins for the squarer and string (bench loads): the sinks
* pull 2 uA through 100 kohm from vdd (~0.2 V below vdd, as sq and the string), the source
* pushes 2 uA into 250 kohm to ground (~0.5 V, as the replica diode node vb)
Rid id_sq 0 250k
Rst is_str vdd 100k
Rdu is_dum vdd 100k
* inn: a fixed level near the zero level (2/3 of vdd: 1.2 V at 1.8 V) through 40 + 20 kohm, 1 pF
Rlv1 vdd innsrc 60k
Rlv2 innsrc 0 120k
Rinn innsrc inn 20k
Cinn inn 0 1p
* inp: the ramp around the same level (the bench input) through 20 kohm, 1 pF
Vinp inpsrc 0 pwl(0n {2*vdd/3-14m} 40n {2*vdd/3-14m} 600n {2*vdd/3+14m} 640n {2*vdd/3+14m} 1200n {2*vdd/3-14m} 1240n {2*vdd/3-14m} 1800n {2*vdd/3+14m} 1840n {2*vdd/3+14m} 2400n {2*vdd/3-14m} 2440n {2*vdd/3-14m} 3000n {2*vdd/3+14m} 3040n {2*vdd/3+14m} 3600n {2*vdd/3-14m} 3640n {2*vdd/3-14m} 4200n {2*vdd/3+14m} 4240n {2*vdd/3+14m} 4800n {2*vdd/3-14m} 4840n {2*vdd/3-14m} 5400n {2*vdd/3+14m} 5440n {2*vdd/3+14m} 6000n {2*vdd/3-14m} 6040n {2*vdd/3-14m} 6600n {2*vdd/3+14m} 6640n {2*vdd/3+14m} 7200n {2*vdd/3-14m} 7240n {2*vdd/3-14m} 7800n {2*vdd/3+14m} 7840n {2*vdd/3+14m} 8400n {2*vdd/3-14m} 8440n {2*vdd/3-14m} 9000n {2*vdd/3+14m} 9040n {2*vdd/3+14m} 9600n {2*vdd/3-14m})
Rinp inpsrc inp 20k
Cinp inp 0 1p
* code pins: logic levels, 1 ns edges, changed at the start of each window
Vh0 hyst0 0 pwl(0n {0*vdd} 1220n {0*vdd} 1221n {1*vdd} 2420n {1*vdd} 2421n {0*vdd} 3620n {0*vdd} 3621n {1*vdd} 4820n {1*vdd} 4821n {0*vdd} 6020n {0*vdd} 6021n {1*vdd} 7220n {1*vdd} 7221n {0*vdd} 8420n {0*vdd} 8421n {1*vdd})
Vh1 hyst1 0 pwl(0n {0*vdd} 2420n {0*vdd} 2421n {1*vdd} 4820n {1*vdd} 4821n {0*vdd} 7220n {0*vdd} 7221n {1*vdd})
Vh2 hyst2 0 pwl(0n {0*vdd} 4820n {0*vdd} 4821n {1*vdd})
Xc vdd 0 inp inn hyst0 hyst1 hyst2 nb ncgm out comparator
* out loaded by the logic gate it drives
Xload out 0 0 vdd vdd outl sky130_fd_sc_hd__inv_2
.control
save v(inp) v(inn) v(out) v(vdd)
tran 0.5n 9600n
let vddv = -1
meas tran vddv find v(vdd) at=1n
let vh = vddv/2
if vddv < 0.5
  let vh = 1e9
end
let mok = 0
let tu0 = -1
meas tran tu0 when v(out)=vh rise=1 from=0n to=640n
let td0 = -1
meas tran td0 when v(out)=vh fall=1 from=600n to=1200n
if tu0 > 0
  if td0 > 0
    let pu0 = -1
    let nu0 = -1
    let pd0 = -1
    let nd0 = -1
    meas tran pu0 find v(inp) at=tu0
    meas tran nu0 find v(inn) at=tu0
    meas tran pd0 find v(inp) at=td0
    meas tran nd0 find v(inn) at=td0
    if pu0 > 0
      if nu0 > 0
        if pd0 > 0
          if nd0 > 0
            let loop0 = 1000*((pu0 - nu0) - (pd0 - nd0))
            let ctr0 = 500*((pu0 - nu0) + (pd0 - nd0))
            echo "loop_c0_mv = $&loop0"
            echo "center_c0_mv = $&ctr0"
            let mok = mok + 1
          end
        end
      end
    end
  end
end
let tu1 = -1
meas tran tu1 when v(out)=vh rise=1 from=1200n to=1840n
let td1 = -1
meas tran td1 when v(out)=vh fall=1 from=1800n to=2400n
if tu1 > 0
  if td1 > 0
    let pu1 = -1
    let nu1 = -1
    let pd1 = -1
    let nd1 = -1
    meas tran pu1 find v(inp) at=tu1
    meas tran nu1 find v(inn) at=tu1
    meas tran pd1 find v(inp) at=td1
    meas tran nd1 find v(inn) at=td1
    if pu1 > 0
      if nu1 > 0
        if pd1 > 0
          if nd1 > 0
            let loop1 = 1000*((pu1 - nu1) - (pd1 - nd1))
            let ctr1 = 500*((pu1 - nu1) + (pd1 - nd1))
            echo "loop_c1_mv = $&loop1"
            echo "center_c1_mv = $&ctr1"
            let mok = mok + 1
          end
        end
      end
    end
  end
end
let tu2 = -1
meas tran tu2 when v(out)=vh rise=1 from=2400n to=3040n
let td2 = -1
meas tran td2 when v(out)=vh fall=1 from=3000n to=3600n
if tu2 > 0
  if td2 > 0
    let pu2 = -1
    let nu2 = -1
    let pd2 = -1
    let nd2 = -1
    meas tran pu2 find v(inp) at=tu2
    meas tran nu2 find v(inn) at=tu2
    meas tran pd2 find v(inp) at=td2
    meas tran nd2 find v(inn) at=td2
    if pu2 > 0
      if nu2 > 0
        if pd2 > 0
          if nd2 > 0
            let loop2 = 1000*((pu2 - nu2) - (pd2 - nd2))
            let ctr2 = 500*((pu2 - nu2) + (pd2 - nd2))
            echo "loop_c2_mv = $&loop2"
            echo "center_c2_mv = $&ctr2"
            let mok = mok + 1
          end
        end
      end
    end
  end
end
let tu3 = -1
meas tran tu3 when v(out)=vh rise=1 from=3600n to=4240n
let td3 = -1
meas tran td3 when v(out)=vh fall=1 from=4200n to=4800n
if tu3 > 0
  if td3 > 0
    let pu3 = -1
    let nu3 = -1
    let pd3 = -1
    let nd3 = -1
    meas tran pu3 find v(inp) at=tu3
    meas tran nu3 find v(inn) at=tu3
    meas tran pd3 find v(inp) at=td3
    meas tran nd3 find v(inn) at=td3
    if pu3 > 0
      if nu3 > 0
        if pd3 > 0
          if nd3 > 0
            let loop3 = 1000*((pu3 - nu3) - (pd3 - nd3))
            let ctr3 = 500*((pu3 - nu3) + (pd3 - nd3))
            echo "loop_c3_mv = $&loop3"
            echo "center_c3_mv = $&ctr3"
            let mok = mok + 1
          end
        end
      end
    end
  end
end
let tu4 = -1
meas tran tu4 when v(out)=vh rise=1 from=4800n to=5440n
let td4 = -1
meas tran td4 when v(out)=vh fall=1 from=5400n to=6000n
if tu4 > 0
  if td4 > 0
    let pu4 = -1
    let nu4 = -1
    let pd4 = -1
    let nd4 = -1
    meas tran pu4 find v(inp) at=tu4
    meas tran nu4 find v(inn) at=tu4
    meas tran pd4 find v(inp) at=td4
    meas tran nd4 find v(inn) at=td4
    if pu4 > 0
      if nu4 > 0
        if pd4 > 0
          if nd4 > 0
            let loop4 = 1000*((pu4 - nu4) - (pd4 - nd4))
            let ctr4 = 500*((pu4 - nu4) + (pd4 - nd4))
            echo "loop_c4_mv = $&loop4"
            echo "center_c4_mv = $&ctr4"
            let mok = mok + 1
          end
        end
      end
    end
  end
end
let tu5 = -1
meas tran tu5 when v(out)=vh rise=1 from=6000n to=6640n
let td5 = -1
meas tran td5 when v(out)=vh fall=1 from=6600n to=7200n
if tu5 > 0
  if td5 > 0
    let pu5 = -1
    let nu5 = -1
    let pd5 = -1
    let nd5 = -1
    meas tran pu5 find v(inp) at=tu5
    meas tran nu5 find v(inn) at=tu5
    meas tran pd5 find v(inp) at=td5
    meas tran nd5 find v(inn) at=td5
    if pu5 > 0
      if nu5 > 0
        if pd5 > 0
          if nd5 > 0
            let loop5 = 1000*((pu5 - nu5) - (pd5 - nd5))
            let ctr5 = 500*((pu5 - nu5) + (pd5 - nd5))
            echo "loop_c5_mv = $&loop5"
            echo "center_c5_mv = $&ctr5"
            let mok = mok + 1
          end
        end
      end
    end
  end
end
let tu6 = -1
meas tran tu6 when v(out)=vh rise=1 from=7200n to=7840n
let td6 = -1
meas tran td6 when v(out)=vh fall=1 from=7800n to=8400n
if tu6 > 0
  if td6 > 0
    let pu6 = -1
    let nu6 = -1
    let pd6 = -1
    let nd6 = -1
    meas tran pu6 find v(inp) at=tu6
    meas tran nu6 find v(inn) at=tu6
    meas tran pd6 find v(inp) at=td6
    meas tran nd6 find v(inn) at=td6
    if pu6 > 0
      if nu6 > 0
        if pd6 > 0
          if nd6 > 0
            let loop6 = 1000*((pu6 - nu6) - (pd6 - nd6))
            let ctr6 = 500*((pu6 - nu6) + (pd6 - nd6))
            echo "loop_c6_mv = $&loop6"
            echo "center_c6_mv = $&ctr6"
            let mok = mok + 1
          end
        end
      end
    end
  end
end
let tu7 = -1
meas tran tu7 when v(out)=vh rise=1 from=8400n to=9040n
let td7 = -1
meas tran td7 when v(out)=vh fall=1 from=9000n to=9600n
if tu7 > 0
  if td7 > 0
    let pu7 = -1
    let nu7 = -1
    let pd7 = -1
    let nd7 = -1
    meas tran pu7 find v(inp) at=tu7
    meas tran nu7 find v(inn) at=tu7
    meas tran pd7 find v(inp) at=td7
    meas tran nd7 find v(inn) at=td7
    if pu7 > 0
      if nu7 > 0
        if pd7 > 0
          if nd7 > 0
            let loop7 = 1000*((pu7 - nu7) - (pd7 - nd7))
            let ctr7 = 500*((pu7 - nu7) + (pd7 - nd7))
            echo "loop_c7_mv = $&loop7"
            echo "center_c7_mv = $&ctr7"
            let mok = mok + 1
          end
        end
      end
    end
  end
end
if mok = 8
  let smin = 1e9
  let smax = -1e9
  let st = loop1 - loop0
  echo "step_c01_mv = $&st"
  if st < smin
    let smin = st
  end
  if st > smax
    let smax = st
  end
  let st = loop2 - loop1
  echo "step_c12_mv = $&st"
  if st < smin
    let smin = st
  end
  if st > smax
    let smax = st
  end
  let st = loop3 - loop2
  echo "step_c23_mv = $&st"
  if st < smin
    let smin = st
  end
  if st > smax
    let smax = st
  end
  let st = loop4 - loop3
  echo "step_c34_mv = $&st"
  if st < smin
    let smin = st
  end
  if st > smax
    let smax = st
  end
  let st = loop5 - loop4
  echo "step_c45_mv = $&st"
  if st < smin
    let smin = st
  end
  if st > smax
    let smax = st
  end
  let st = loop6 - loop5
  echo "step_c56_mv = $&st"
  if st < smin
    let smin = st
  end
  if st > smax
    let smax = st
  end
  let st = loop7 - loop6
  echo "step_c67_mv = $&st"
  if st < smin
    let smin = st
  end
  if st > smax
    let smax = st
  end
  echo "step_min_mv = $&smin"
  echo "step_max_mv = $&smax"
else
  echo "hyst: a trip point was not found at some code (mok = $&mok of 8); no step figures"
end
.endc
.end
