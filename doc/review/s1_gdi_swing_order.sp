* s1 gdi swing bench order
* ss, 1.60 V, 100 C
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice ss
.temp 100
.param vdd=1.6

.subckt restore m vgnd vpwr x
XN1 mb m vgnd vgnd sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XP1 mb m vpwr vpwr sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XN2 x mb vgnd vgnd sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XP2 x mb vpwr vpwr sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
.ends

VPWR vpwr 0 {vdd}

* and: 00 01 10 11 once, then every ordered pair, 10 ns a vector
VA a 0 pwl 0 0 20n 0 20.05n {vdd} 40n {vdd} 40.05n 0 50n 0 50.05n {vdd} 60n {vdd} 60.05n 0
+ 70n 0 70.05n {vdd} 100n {vdd} 100.05n 0 130n 0 130.05n {vdd} 140n {vdd} 140.05n 0 150n 0 150.05n {vdd}
VB b 0 pwl 0 0 10n 0 10.05n {vdd} 20n {vdd} 20.05n 0 30n 0 30.05n {vdd} 50n {vdd} 50.05n 0
+ 60n 0 60.05n {vdd} 80n {vdd} 80.05n 0 90n 0 90.05n {vdd} 100n {vdd} 100.05n 0 110n 0 110.05n {vdd}
+ 120n {vdd} 120.05n 0 150n 0 150.05n {vdd}

* and, hvt pass pmos
XPAH m_and_hvt a 0 vpwr sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XNAH m_and_hvt a b 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XRAH m_and_hvt 0 vpwr x_and_hvt restore
* and, standard pass pmos
XPAD m_and_standard a 0 vpwr sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XNAD m_and_standard a b 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XRAD m_and_standard 0 vpwr x_and_standard restore

* or: 00 01 11 10, then 00 10
VOR_A or_a 0 pwl 0 0 20n 0 20.05n {vdd} 40n {vdd} 40.05n 0 50n 0 50.05n {vdd}
VOR_B or_b 0 pwl 0 0 10n 0 10.05n {vdd} 30n {vdd} 30.05n 0

* or, hvt pass pmos
XPOH m_or_hvt or_a or_b vpwr sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XNOH m_or_hvt or_a vpwr 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XROH m_or_hvt 0 vpwr x_or_hvt restore
* or, standard pass pmos
XPOD m_or_standard or_a or_b vpwr sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XNOD m_or_standard or_a vpwr 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XROD m_or_standard 0 vpwr x_or_standard restore

.control
set num_threads=1
tran 10p 160n 0 10p
linearize
* one sample every 10 ps, a vector every 1000 samples
set vectors = ( "00" "01" "10" "11" "01" "10" "01" "11" "10" "11" "00" "01" "00" "10" "00" "11" )
compose high values 0 0 0 1 0 0 0 1 0 1 0 0 0 0 0 1
foreach cell and_hvt and_standard
  let m = v(m_$cell)
  let x = v(x_$cell)
  let once_low = 0
  let once_high = 9
  let slot = 0
  while slot < 4
    let sample = m[1000*slot+1000]
    if high[slot] = 1
      let once_high = sample
    else
      if sample > once_low
        let once_low = sample
      end
    end
    let slot = slot + 1
  end
  echo "{$cell}_once_highest_low = $&once_low"
  echo "{$cell}_once_lowest_high = $&once_high"
  foreach settle 2 10
    let highest_low = 0
    let low_slot = 0
    let lowest_high = 9
    let high_slot = 0
    let slot = 4
    while slot < 16
      let sample = m[1000*slot+100*$settle]
      if high[slot] = 1
        if sample < lowest_high
          let lowest_high = sample
          let high_slot = slot
        end
      else
        if sample > highest_low
          let highest_low = sample
          let low_slot = slot
          let x_at_low = x[1000*slot+100*$settle]
        end
      end
      let slot = slot + 1
    end
    let from = low_slot
    let to = low_slot + 1
    echo "{$cell}_pairs_highest_low_{$settle}ns = $&highest_low ($vectors[$&from] to $vectors[$&to])"
    echo "{$cell}_pairs_x_at_highest_low_{$settle}ns = $&x_at_low"
    let from = high_slot
    let to = high_slot + 1
    echo "{$cell}_pairs_lowest_high_{$settle}ns = $&lowest_high ($vectors[$&from] to $vectors[$&to])"
  end
end
foreach cell or_hvt or_standard
  let m = v(m_$cell)
  let once_high = m[2000]
  if m[3000] < once_high
    let once_high = m[3000]
  end
  if m[4000] < once_high
    let once_high = m[4000]
  end
  let high_2ns = m[5200]
  let high_10ns = m[6000]
  let low_2ns = m[4200]
  let low_10ns = m[5000]
  echo "{$cell}_once_lowest_high = $&once_high"
  echo "{$cell}_00_to_10_high_2ns = $&high_2ns"
  echo "{$cell}_00_to_10_high_10ns = $&high_10ns"
  echo "{$cell}_10_to_00_low_2ns = $&low_2ns"
  echo "{$cell}_10_to_00_low_10ns = $&low_10ns"
end
.endc
.end
