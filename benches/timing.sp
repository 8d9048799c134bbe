sram64x4 timing block: access sequence, pulse widths and trim steps
.include spice/timing.sp
.include spice/decoder.sp
.option num_threads=1

* supplies and stimulus (sources at the pins through a source impedance)
.param tedge = {0.01/fclk}
.param per = {1/fclk}
vsup VDD 0 {vdd}
vper PERIOD 0 {per}
vclk CLKS 0 pulse(0 {vdd} {0.5*per} {tedge} {tedge} {0.5*per-tedge} {per})
rclk CLKS CLK 500

* cycles: 0 idle, 1 write, 2 read, 3 idle, 4 write, 5 read
vcen CENS 0 pwl(0 {vdd} {per} {vdd} {per+tedge} 0 {3*per} 0 {3*per+tedge} {vdd} {4*per} {vdd} {4*per+tedge} 0)
vwen WENS 0 pwl(0 {vdd} {per} {vdd} {per+tedge} 0 {2*per} 0 {2*per+tedge} {vdd} {4*per} {vdd} {4*per+tedge} 0 {5*per} 0 {5*per+tedge} {vdd})
rcen CENS CEN 1k
rwen WENS WEN 1k

* address 37 then 26, data 5 then 10: every input toggles at the idle cycle
va0 AS0 0 pwl(0 {vdd} {3*per} {vdd} {3*per+tedge} 0)
va1 AS1 0 pwl(0 0 {3*per} 0 {3*per+tedge} {vdd})
va2 AS2 0 pwl(0 {vdd} {3*per} {vdd} {3*per+tedge} 0)
va3 AS3 0 pwl(0 0 {3*per} 0 {3*per+tedge} {vdd})
va4 AS4 0 pwl(0 0 {3*per} 0 {3*per+tedge} {vdd})
va5 AS5 0 pwl(0 {vdd} {3*per} {vdd} {3*per+tedge} 0)
vd0 DS0 0 pwl(0 {vdd} {3*per} {vdd} {3*per+tedge} 0)
vd1 DS1 0 pwl(0 0 {3*per} 0 {3*per+tedge} {vdd})
vd2 DS2 0 pwl(0 {vdd} {3*per} {vdd} {3*per+tedge} 0)
vd3 DS3 0 pwl(0 0 {3*per} 0 {3*per+tedge} {vdd})
ra0 AS0 A0 1k
ra1 AS1 A1 1k
ra2 AS2 A2 1k
ra3 AS3 A3 1k
ra4 AS4 A4 1k
ra5 AS5 A5 1k
rd0 DS0 D0 1k
rd1 DS1 D1 1k
rd2 DS2 D2 1k
rd3 DS3 D3 1k

* trim pins, code 4 to start
vtrim0 TS0 0 dc 0
vtrim1 TS1 0 dc 0
vtrim2 TS2 0 dc {vdd}
rtrim0 TS0 TRIM0 10k
rtrim1 TS1 TRIM1 10k
rtrim2 TS2 TRIM2 10k

* device under test
xtim CLK CEN WEN A0 A1 A2 A3 A4 A5 D0 D1 D2 D3 TRIM0 TRIM1 TRIM2 RBL
+ AQ0 AQ1 AQ2 AQ3 AQ4 AQ5 DQ0 DQ1 DQ2 DQ3 RP WP WE PCHB SAE VDD 0 timing

* row and position decoder, so that the bench sees the word lines themselves
xdec AQ0 AQ1 AQ2 AQ3 AQ4 AQ5 RP WP WE
+ WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ WWLB0 WWLB1 WWLB2 WWLB3 WWLB4 WWLB5 WWLB6 WWLB7 WWLB8 WWLB9 WWLB10 WWLB11 WWLB12 WWLB13 WWLB14 WWLB15
+ FEN0 FEN1 FEN2 FEN3 FEN4 FEN5 FEN6 FEN7 FEN8 FEN9 FEN10 FEN11 FEN12 FEN13 FEN14 FEN15
+ WWL0 WWL1 WWL2 WWL3 CS0 CS1 CS2 CS3 VDD VDD 0 decoder

* line loads of the two addressed rows (9 and 6) and positions (1 and 2), as in the array:
* 16 cells and 13.5 fF of wire on a row line, 64 cells and 49.5 fF on a position line
cwl6 WL6 0 41f
cwl9 WL9 0 41f
cwwlb6 WWLB6 0 26f
cwwlb9 WWLB9 0 26f
xfoot6 FEN6 VVSS6 VDD 0 footer
xfoot9 FEN9 VVSS9 VDD 0 footer
cfen6 FEN6 0 14f
cfen9 FEN9 0 14f
cvvss6 VVSS6 0 41f
cvvss9 VVSS9 0 41f
cwwl1 WWL1 0 197f
cwwl2 WWL2 0 197f
ccs1 CS1 0 15f
ccs2 CS2 0 15f

* replica bit line: precharge, one addressed replica row with its footer, three idle rows
xpre PCHB RBL VDD 0 precharge
xrwl0 RP RPN VDD 0 inv
xrwl1 RPN RWL VDD 0 inv_x4
xfoot RWL RVVSS VDD 0 footer
xrep0 RBL RWL RVVSS VDD 0 bitcell_replica
xrep1 RBL 0 VDD VDD 0 bitcell_replica
xrep2 RBL 0 VDD VDD 0 bitcell_replica
xrep3 RBL 0 VDD VDD 0 bitcell_replica
* estimated wire and cell loads: RBL with 12 more rows and the dummy mux, one word line,
* decoder and column inputs on the control outputs
crbl RBL 0 25f
crwl RWL 0 20f
crp RP 0 10f
cwp WP 0 10f
cwe WE 0 15f
cpchb PCHB 0 20f
csae SAE 0 20f
caq0 AQ0 0 5f
caq1 AQ1 0 5f
caq2 AQ2 0 5f
caq3 AQ3 0 5f
caq4 AQ4 0 5f
caq5 AQ5 0 5f
cdq0 DQ0 0 5f
cdq1 DQ1 0 5f
cdq2 DQ2 0 5f
cdq3 DQ3 0 5f

* runs a little past the last checked edge at 6.5 periods, so that find at that edge stays inside the run
.tran {0.001*per} {6.6*per}

.control
save v(clk) v(rp) v(wp) v(we) v(pchb) v(sae) v(rbl) v(xtim.done) v(vdd) v(period)
+ v(wl6) v(wl9) v(wwl1) v(wwl2)
let errors = 0
let pass = 0
foreach code 4 0 7
  if pass = 1
    alter vtrim2 dc = 0
  end
  if pass = 2
    alter vtrim0 dc = $&vd
    alter vtrim1 dc = $&vd
    alter vtrim2 dc = $&vd
  end
  run
  let vd = v(vdd)[0]
  let vh = 0.5*vd
  let tp = v(period)[0]

  * no control output may be high at any clock edge
  foreach k 1 2 3 4 5 6
    let tk = ($k + 0.5)*tp
    foreach sig rp wp we sae pchb
      let level = -1
      meas tran level find v($sig) at=$&tk
      if level gt vh
        let errors = errors + 1
        echo "fault: $sig high at clock edge $k, code $code"
      end
    end
  end

  * write cycles
  foreach k 1 4
    let ta = ($k + 0.5)*tp
    let tb = ($k + 1.5)*tp
    let wer = -1
    let wef = -1
    let wpr = -1
    let wpf = -1
    let pcf = -1
    meas tran wer when v(we)=$&vh rise=1 from=$&ta to=$&tb
    meas tran wef when v(we)=$&vh fall=1 from=$&ta to=$&tb
    meas tran wpr when v(wp)=$&vh rise=1 from=$&ta to=$&tb
    meas tran wpf when v(wp)=$&vh fall=1 from=$&ta to=$&tb
    meas tran pcf when v(pchb)=$&vh fall=1 from=$&ta to=$&tb
    meas tran rpmax max v(rp) from=$&ta to=$&tb
    meas tran saemax max v(sae) from=$&ta to=$&tb
    let bad = (wer lt 0) + (wef lt 0) + (wpr lt 0) + (wpf lt 0) + (pcf lt 0)
    let bad = bad + (wpr lt wer) + (wpf gt wef) + (pcf lt wef) + (rpmax gt vh) + (saemax gt vh)
    if bad gt 0
      echo "fault: write cycle $k, code $code"
    end
    let errors = errors + bad
    if $k = 1
      let wp_ns = (wpf - wpr)*1e9
      let we_ns = (wef - wer)*1e9
    end
  end

  * time left in the cycle after the last of the pulses and word lines has fallen
  let left_write_pct = 100
  let left_read_pct = 100
  foreach k 1 2 4 5
    let ta = ($k + 0.5)*tp
    let tb = ($k + 1.5)*tp
    let last = ta
    foreach sig rp wp sae wl6 wl9 wwl1 wwl2
      let level = -1
      meas tran level find v($sig) at=$&tb
      meas tran peak max v($sig) from=$&ta to=$&tb
      if level gt vh
        let last = tb
      else
        if peak gt vh
          let tf = -1
          meas tran tf when v($sig)=$&vh fall=last from=$&ta to=$&tb
          if tf gt last
            let last = tf
          end
        end
      end
    end
    let left = 100*(tb - last)/tp
    let write = ($k eq 1) + ($k eq 4)
    if write gt 0
      if left lt left_write_pct
        let left_write_pct = left
      end
    else
      if left lt left_read_pct
        let left_read_pct = left
      end
    end
  end

  * read cycles
  foreach k 2 5
    let ta = ($k + 0.5)*tp
    let tb = ($k + 1.5)*tp
    let rpr = -1
    let rpf = -1
    let saer = -1
    let saef = -1
    let pcf = -1
    let rblf = -1
    let done = -1
    let clkr = -1
    meas tran rpr when v(rp)=$&vh rise=1 from=$&ta to=$&tb
    meas tran rpf when v(rp)=$&vh fall=1 from=$&ta to=$&tb
    meas tran saer when v(sae)=$&vh rise=1 from=$&ta to=$&tb
    meas tran saef when v(sae)=$&vh fall=1 from=$&ta to=$&tb
    meas tran pcf when v(pchb)=$&vh fall=1 from=$&ta to=$&tb
    meas tran wpmax max v(wp) from=$&ta to=$&tb
    meas tran wemax max v(we) from=$&ta to=$&tb
    let rbltrip = vd - 0.1
    meas tran rblf when v(rbl)=$&rbltrip fall=1 from=$&ta to=$&tb
    let tc = ta - 0.25*tp
    meas tran clkr when v(clk)=$&vh rise=1 from=$&tc to=$&tb
    meas tran done when v(xtim.done)=$&vh rise=1 from=$&ta to=$&tb
    let bad = (rpr lt 0) + (rpf lt 0) + (saer lt 0) + (saef lt 0) + (pcf lt 0) + (rblf lt 0)
    let bad = bad + (saer gt rpf) + (pcf lt rpf) + (wpmax gt vh) + (wemax gt vh)
    if bad gt 0
      echo "fault: read cycle $k, code $code"
    end
    let errors = errors + bad
    if $k = 2
      let rp_ns = (rpf - rpr)*1e9
      let sae_after_rbl_ns = (saer - rblf)*1e9
      let decode_done_ns = (done - clkr)*1e9
    end
  end

  * deselected cycle
  let ta = 3.5*tp
  let tb = 4.5*tp
  foreach sig rp wp we sae pchb
    meas tran sigmax max v($sig) from=$&ta to=$&tb
    if sigmax gt vh
      let errors = errors + 1
      echo "fault: $sig asserted with CEN high, code $code"
    end
  end

  if pass = 0
    print rp_ns wp_ns we_ns sae_after_rbl_ns decode_done_ns left_read_pct left_write_pct
  end
  let rp_ns_code{$code} = rp_ns
  let wp_ns_code{$code} = wp_ns
  let left_read_pct_code{$code} = left_read_pct
  let left_write_pct_code{$code} = left_write_pct
  print rp_ns_code{$code} wp_ns_code{$code} left_read_pct_code{$code} left_write_pct_code{$code}
  let pass = pass + 1
end
print errors
.endc
.end
