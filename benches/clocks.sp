clockgen phase timing, advance and non-overlap

vdda vdda 0 {vdd}
vddl vddl 0 {vlogic}
vddlbuf vddlbuf 0 {vlogic}

* clock straight from the source, the other inputs through kit buffers
vclk clksrc 0 pulse(0 {vlogic} 0.5u 2n 2n 498n 1u)
rclk clksrc clk 1k

vrun runsrc 0 pwl(0 0 1.002u 0 1.003u {vlogic} 9.002u {vlogic} 9.003u 0)
vrst rstsrc 0 pwl(0 0 1.002u 0 1.003u {vlogic} 2.002u {vlogic} 2.003u 0 7.002u 0 7.003u {vlogic} 8.002u {vlogic} 8.003u 0)
vbs bssrc 0 pwl(0 0 2.002u 0 2.003u {vlogic} 3.002u {vlogic} 3.003u 0 4.002u 0 4.003u {vlogic} 5.002u {vlogic} 5.003u 0 6.002u 0 6.003u {vlogic} 7.002u {vlogic} 7.003u 0 8.002u 0 8.003u {vlogic} 9.002u {vlogic} 9.003u 0)
vmode1 mode1src 0 pwl(0 0 6.002u 0 6.003u {vlogic})
vmode0 mode0src 0 pwl(0 0 4.002u 0 4.003u {vlogic})
vswap swapsrc 0 pwl(0 0 5.002u 0 5.003u {vlogic})
ven ensrc 0 {vlogic}

rrun runsrc runin 1k
rrst rstsrc rstin 1k
rbs bssrc bsin 1k
rmode1 mode1src mode1in 1k
rmode0 mode0src mode0in 1k
rswap swapsrc swapin 1k
ren ensrc enin 1k
xbrun run runin vddlbuf 0 sg13g2_buf_2
xbrst rst rstin vddlbuf 0 sg13g2_buf_2
xbbs bs bsin vddlbuf 0 sg13g2_buf_2
xbmode1 mode1 mode1in vddlbuf 0 sg13g2_buf_2
xbmode0 mode0 mode0in vddlbuf 0 sg13g2_buf_2
xbswap swap swapin vddlbuf 0 sg13g2_buf_2
xben en enin vddlbuf 0 sg13g2_buf_2

xdut vdda vddl 0 clk bs mode1 mode0 rst run swap en ph1 ph1_b ph1a ph1a_b phci phci_b ph2s ph2s_b prst prst_b
+ pa_r pa_l pb_r pb_l pc_l pc_g pv_vb pv_g cmp_clk en_a swap_a clockgen

* clock wire and switch gates, the advanced lines loaded heaviest
xlclk clk 0 cparasitic c=20f
xlph1 ph1 0 cparasitic c=15f
xlph1b ph1_b 0 cparasitic c=15f
xlph1a ph1a 0 cparasitic c=30f
xlph1ab ph1a_b 0 cparasitic c=30f
xlphci phci 0 cparasitic c=30f
xlphcib phci_b 0 cparasitic c=30f
xlph2s ph2s 0 cparasitic c=15f
xlph2sb ph2s_b 0 cparasitic c=15f
xlprst prst 0 cparasitic c=10f
xlprstb prst_b 0 cparasitic c=10f
xlpar pa_r 0 cparasitic c=10f
xlpal pa_l 0 cparasitic c=10f
xlpbr pb_r 0 cparasitic c=10f
xlpbl pb_l 0 cparasitic c=10f
xlpcl pc_l 0 cparasitic c=5f
xlpcg pc_g 0 cparasitic c=5f
xlpvvb pv_vb 0 cparasitic c=5f
xlpvg pv_g 0 cparasitic c=5f
xlcmp cmp_clk 0 cparasitic c=20f
xlena en_a 0 cparasitic c=30f
xlswapa swap_a 0 cparasitic c=30f

.tran 5n 10.2u
.save v(clk) v(run) v(rst) v(bs) v(mode1) v(mode0) v(swap) v(en) v(ph1) v(ph1_b) v(ph1a) v(ph1a_b) v(phci) v(phci_b) v(ph2s) v(ph2s_b)
+ v(prst) v(prst_b) v(pa_r) v(pa_l) v(pb_r) v(pb_l) v(pc_l) v(pc_g) v(pv_vb) v(pv_g) v(cmp_clk) v(en_a) v(swap_a) i(vdda) i(vddl) v(vdda) v(vddl)

.control
set num_threads=1
run

* cost, per simulated cycle
rusage totiter accept
inventory
let cycles = 10.2
let points_per_cycle = length(time)/cycles
echo "points_per_cycle = $&points_per_cycle"
let vh = v(vdda)[0]/2
let lh = v(vddl)[0]/2

* edges are found on the sampled waveforms, first crossing inside a window, -1 when there is none
let npts = length(time)
let later = time[1,npts-1]
let errors = 0
let misses = 0

* bottom-plate lines, active high and active low, and every line for the levels
set highs = ( ph1 ph2s prst pa_r pa_l pb_r pb_l pc_l pc_g pv_g )
set lows = ( ph1_b ph2s_b prst_b pv_vb )
set levels = ( $highs ph1a phci )
set bottom1 = ( pa_r pc_g pb_r pb_l pv_g ph1 )
set bottom1low = ( pv_vb ph1_b )
set bottom2 = ( pa_r pa_l pb_r pb_l pc_l pc_g pv_g )

let gap = 1
let advance = 1
let cimin = 1
let cimax = 0
let cisum = 0
let cin = 0
let cmpmax = 0
let s2max = 0
let p1afall = 0
let cmpfall = 0
let azmin = 1
let azmax = -1
let naz = 0

* falling clk edges, end of phi1
* A mode change moves bank B or Cv in the tail of phi1, so those lines are left out of that edge.
let c = 2
while c lt 9
  set highs_now = ( $highs )
  set lows_now = ( $lows )
  set bottom1_now = ( $bottom1 )
  set bottom1low_now = ( $bottom1low )
  if c eq 4
    set highs_now = ( ph1 ph2s prst pa_r pa_l pc_l pc_g pv_g )
    set bottom1_now = ( pa_r pc_g pv_g ph1 )
  end
  if c eq 6
    set highs_now = ( ph1 ph2s prst pa_r pa_l pb_r pb_l pc_l pc_g )
    set lows_now = ( ph1_b ph2s_b prst_b )
    set bottom1_now = ( pa_r pc_g pb_r pb_l ph1 )
    set bottom1low_now = ( ph1_b )
  end
  let t0 = c*1e-6
  let t1 = t0 + 300e-9
  let tclk = -1
  meas tran tclk when v(clk)=$&lh fall=1 from=$&t0 to=$&t1
  if tclk lt 0
    let misses = misses + 1
  end
  let lastoff = 0
  let firston = 1
  let advoff = 0
  let bpoff = 1
  let noff = 0
  let non = 0
  foreach line $highs_now
    let toff = -1
    let ton = -1
    let level = v($line) gt vh
    let step = level[1,npts-1] - level[0,npts-2]
    let hit = (step eq -1) & (later ge t0) & (later le t1)
    let toff = vecmin(hit*later + (1 - hit)*2)
    if toff gt 1
      let toff = -1
    end
    let level = v($line) gt vh
    let step = level[1,npts-1] - level[0,npts-2]
    let hit = (step eq 1) & (later ge t0) & (later le t1)
    let ton = vecmin(hit*later + (1 - hit)*2)
    if ton gt 1
      let ton = -1
    end
    if toff gt 0
      let noff = noff + 1
      if toff gt lastoff
        let lastoff = toff
      end
    end
    if ton gt 0
      let non = non + 1
      if ton lt firston
        let firston = ton
      end
    end
  end
  foreach line $lows_now
    let toff = -1
    let ton = -1
    let level = v($line) gt vh
    let step = level[1,npts-1] - level[0,npts-2]
    let hit = (step eq 1) & (later ge t0) & (later le t1)
    let toff = vecmin(hit*later + (1 - hit)*2)
    if toff gt 1
      let toff = -1
    end
    let level = v($line) gt vh
    let step = level[1,npts-1] - level[0,npts-2]
    let hit = (step eq -1) & (later ge t0) & (later le t1)
    let ton = vecmin(hit*later + (1 - hit)*2)
    if ton gt 1
      let ton = -1
    end
    if toff gt 0
      let noff = noff + 1
      if toff gt lastoff
        let lastoff = toff
      end
    end
    if ton gt 0
      let non = non + 1
      if ton lt firston
        let firston = ton
      end
    end
  end
  if noff lt 4
    let misses = misses + 1
  end
  if non lt 4
    let misses = misses + 1
  end
  if firston - lastoff lt gap
    let gap = firston - lastoff
  end

  * phi1a against the phi1 bottom plates
  let ta = -1
  let tab = -1
  let level = v(ph1a) gt vh
  let step = level[1,npts-1] - level[0,npts-2]
  let hit = (step eq -1) & (later ge t0) & (later le t1)
  let ta = vecmin(hit*later + (1 - hit)*2)
  if ta gt 1
    let ta = -1
  end
  let level = v(ph1a_b) gt vh
  let step = level[1,npts-1] - level[0,npts-2]
  let hit = (step eq 1) & (later ge t0) & (later le t1)
  let tab = vecmin(hit*later + (1 - hit)*2)
  if tab gt 1
    let tab = -1
  end
  if ta lt 0
    let misses = misses + 1
  end
  if tab lt 0
    let misses = misses + 1
  end
  let advoff = ta
  if tab gt ta
    let advoff = tab
  end
  if advoff - tclk gt p1afall
    let p1afall = advoff - tclk
  end

  * phi2a start, Ci1 closes after the auto-zero has opened
  * The cycle that ends a reset keeps Ci1 closed throughout, so it has no gap.
  if (c ne 2) & (c ne 8)
    let tci = -1
    let tcib = -1
    let level = v(phci) gt vh
    let step = level[1,npts-1] - level[0,npts-2]
    let hit = (step eq 1) & (later ge t0) & (later le t1)
    let tci = vecmin(hit*later + (1 - hit)*2)
    if tci gt 1
      let tci = -1
    end
    let level = v(phci_b) gt vh
    let step = level[1,npts-1] - level[0,npts-2]
    let hit = (step eq -1) & (later ge t0) & (later le t1)
    let tcib = vecmin(hit*later + (1 - hit)*2)
    if tcib gt 1
      let tcib = -1
    end
    if tci lt 0
      let misses = misses + 1
    end
    if tcib lt 0
      let misses = misses + 1
    end
    let advon = tci
    if tcib lt tci
      let advon = tcib
    end
    let d = advon - advoff
    if d lt azmin
      let azmin = d
    end
    if d gt azmax
      let azmax = d
    end
    let naz = naz + 1
  end
  let nbp = 0
  foreach line $bottom1_now
    let toff = -1
    let level = v($line) gt vh
    let step = level[1,npts-1] - level[0,npts-2]
    let hit = (step eq -1) & (later ge t0) & (later le t1)
    let toff = vecmin(hit*later + (1 - hit)*2)
    if toff gt 1
      let toff = -1
    end
    if toff gt 0
      let nbp = nbp + 1
      if toff lt bpoff
        let bpoff = toff
      end
    end
  end
  foreach line $bottom1low_now
    let toff = -1
    let level = v($line) gt vh
    let step = level[1,npts-1] - level[0,npts-2]
    let hit = (step eq 1) & (later ge t0) & (later le t1)
    let toff = vecmin(hit*later + (1 - hit)*2)
    if toff gt 1
      let toff = -1
    end
    if toff gt 0
      let nbp = nbp + 1
      if toff lt bpoff
        let bpoff = toff
      end
    end
  end
  if nbp lt 3
    let misses = misses + 1
  end
  if bpoff - advoff lt advance
    let advance = bpoff - advoff
  end
  let c = c + 1
end

* rising clk edges, end of phi2
let c = 1
while c lt 9
  let t0 = c*1e-6 + 0.5e-6
  let t1 = t0 + 400e-9
  let tclk = -1
  meas tran tclk when v(clk)=$&lh rise=1 from=$&t0 to=$&t1
  if tclk lt 0
    let misses = misses + 1
  end
  let lastoff = 0
  let firston = 1
  let noff = 0
  let non = 0
  foreach line $highs
    let toff = -1
    let ton = -1
    let level = v($line) gt vh
    let step = level[1,npts-1] - level[0,npts-2]
    let hit = (step eq -1) & (later ge t0) & (later le t1)
    let toff = vecmin(hit*later + (1 - hit)*2)
    if toff gt 1
      let toff = -1
    end
    let level = v($line) gt vh
    let step = level[1,npts-1] - level[0,npts-2]
    let hit = (step eq 1) & (later ge t0) & (later le t1)
    let ton = vecmin(hit*later + (1 - hit)*2)
    if ton gt 1
      let ton = -1
    end
    if toff gt 0
      let noff = noff + 1
      if toff gt lastoff
        let lastoff = toff
      end
    end
    if ton gt 0
      let non = non + 1
      if ton lt firston
        let firston = ton
      end
    end
  end
  foreach line $lows
    let toff = -1
    let ton = -1
    let level = v($line) gt vh
    let step = level[1,npts-1] - level[0,npts-2]
    let hit = (step eq 1) & (later ge t0) & (later le t1)
    let toff = vecmin(hit*later + (1 - hit)*2)
    if toff gt 1
      let toff = -1
    end
    let level = v($line) gt vh
    let step = level[1,npts-1] - level[0,npts-2]
    let hit = (step eq -1) & (later ge t0) & (later le t1)
    let ton = vecmin(hit*later + (1 - hit)*2)
    if ton gt 1
      let ton = -1
    end
    if toff gt 0
      let noff = noff + 1
      if toff gt lastoff
        let lastoff = toff
      end
    end
    if ton gt 0
      let non = non + 1
      if ton lt firston
        let firston = ton
      end
    end
  end
  if noff lt 4
    let misses = misses + 1
  end
  if non lt 4
    let misses = misses + 1
  end

  * cmp_clk rises and ph2s falls with the clock, so both stay out of the gap
  let tcmp = -1
  let tcmpoff = -1
  let ts2 = -1
  let ts2b = -1
  let level = v(cmp_clk) gt vh
  let step = level[1,npts-1] - level[0,npts-2]
  let hit = (step eq 1) & (later ge t0) & (later le t1)
  let tcmp = vecmin(hit*later + (1 - hit)*2)
  if tcmp gt 1
    let tcmp = -1
  end
  let level = v(cmp_clk) gt vh
  let step = level[1,npts-1] - level[0,npts-2]
  let hit = (step eq -1) & (later ge t0) & (later le t1)
  let tcmpoff = vecmin(hit*later + (1 - hit)*2)
  if tcmpoff gt 1
    let tcmpoff = -1
  end
  let level = v(ph2s) gt vh
  let step = level[1,npts-1] - level[0,npts-2]
  let hit = (step eq -1) & (later ge t0) & (later le t1)
  let ts2 = vecmin(hit*later + (1 - hit)*2)
  if ts2 gt 1
    let ts2 = -1
  end
  let level = v(ph2s_b) gt vh
  let step = level[1,npts-1] - level[0,npts-2]
  let hit = (step eq 1) & (later ge t0) & (later le t1)
  let ts2b = vecmin(hit*later + (1 - hit)*2)
  if ts2b gt 1
    let ts2b = -1
  end
  if tcmp lt 0
    let misses = misses + 1
  end
  if tcmpoff lt 0
    let misses = misses + 1
  end
  if ts2 lt 0
    let misses = misses + 1
  end
  if ts2b lt 0
    let misses = misses + 1
  end
  if tcmp - tclk gt cmpmax
    let cmpmax = tcmp - tclk
  end
  if ts2 - tclk gt s2max
    let s2max = ts2 - tclk
  end
  if ts2b - tclk gt s2max
    let s2max = ts2b - tclk
  end

  * phi2a end, Ci1 opens, and the auto-zero closes after it
  * A reset cycle keeps Ci1 closed, so it is left out of the delay, the gap and the phi2a advance.
  if (c ne 1) & (c ne 7)
    let tci = -1
    let tcib = -1
    let level = v(phci) gt vh
    let step = level[1,npts-1] - level[0,npts-2]
    let hit = (step eq -1) & (later ge t0) & (later le t1)
    let tci = vecmin(hit*later + (1 - hit)*2)
    if tci gt 1
      let tci = -1
    end
    let level = v(phci_b) gt vh
    let step = level[1,npts-1] - level[0,npts-2]
    let hit = (step eq 1) & (later ge t0) & (later le t1)
    let tcib = vecmin(hit*later + (1 - hit)*2)
    if tcib gt 1
      let tcib = -1
    end
    if tci lt 0
      let misses = misses + 1
    end
    if tcib lt 0
      let misses = misses + 1
    end
    let advoff = tci
    if tcib gt tci
      let advoff = tcib
    end
    let d = tci - tclk
    if d lt cimin
      let cimin = d
    end
    if d gt cimax
      let cimax = d
    end
    let d = tcib - tclk
    if d lt cimin
      let cimin = d
    end
    if d gt cimax
      let cimax = d
    end
    let cisum = cisum + tci - tclk
    let cin = cin + 1
    let bpoff = 1
    let nbp = 0
    foreach line $bottom2
      let toff = -1
      let level = v($line) gt vh
      let step = level[1,npts-1] - level[0,npts-2]
      let hit = (step eq -1) & (later ge t0) & (later le t1)
      let toff = vecmin(hit*later + (1 - hit)*2)
      if toff gt 1
        let toff = -1
      end
      if toff gt 0
        let nbp = nbp + 1
        if toff lt bpoff
          let bpoff = toff
        end
      end
    end
    if nbp lt 3
      let misses = misses + 1
    end
    if bpoff - advoff lt advance
      let advance = bpoff - advoff
    end
    let ta = -1
    let tab = -1
    let level = v(ph1a) gt vh
    let step = level[1,npts-1] - level[0,npts-2]
    let hit = (step eq 1) & (later ge t0) & (later le t1)
    let ta = vecmin(hit*later + (1 - hit)*2)
    if ta gt 1
      let ta = -1
    end
    let level = v(ph1a_b) gt vh
    let step = level[1,npts-1] - level[0,npts-2]
    let hit = (step eq -1) & (later ge t0) & (later le t1)
    let tab = vecmin(hit*later + (1 - hit)*2)
    if tab gt 1
      let tab = -1
    end
    if ta lt 0
      let misses = misses + 1
    end
    if tab lt 0
      let misses = misses + 1
    end
    let advon = ta
    if tab lt ta
      let advon = tab
    end
    let d = advon - advoff
    if d lt azmin
      let azmin = d
    end
    if d gt azmax
      let azmax = d
    end
    let naz = naz + 1
  end

  * cmp_clk ends with the start of phi1
  let tp1 = -1
  let level = v(ph1) gt vh
  let step = level[1,npts-1] - level[0,npts-2]
  let hit = (step eq 1) & (later ge t0) & (later le t1)
  let tp1 = vecmin(hit*later + (1 - hit)*2)
  if tp1 gt 1
    let tp1 = -1
  end
  if tp1 lt 0
    let misses = misses + 1
  end
  if abs(tcmpoff - tp1) gt cmpfall
    let cmpfall = abs(tcmpoff - tp1)
  end
  if firston - lastoff lt gap
    let gap = firston - lastoff
  end
  let c = c + 1
end

* levels in phi2, just after the rising clk edge and in phi1, against the decode table
let c = 0
while c lt 10
  foreach phase 0.3 0.55 0.9
    let ts = c*1e-6 + $phase*1e-6
    if ts gt 0.2e-6
      let xrun = -9
      meas tran xrun find v(run) at=$&ts
      let misses = misses + (xrun lt -8)
      let xrst = -9
      meas tran xrst find v(rst) at=$&ts
      let misses = misses + (xrst lt -8)
      let xbs = -9
      meas tran xbs find v(bs) at=$&ts
      let misses = misses + (xbs lt -8)
      let xm1 = -9
      meas tran xm1 find v(mode1) at=$&ts
      let misses = misses + (xm1 lt -8)
      let xm0 = -9
      meas tran xm0 find v(mode0) at=$&ts
      let misses = misses + (xm0 lt -8)
      let xclk = -9
      meas tran xclk find v(clk) at=$&ts
      let misses = misses + (xclk lt -8)
      let hrun = xrun gt lh
      let hrst = xrst gt lh
      let hbs = xbs gt lh
      let hm1 = xm1 gt lh
      let hm0 = xm0 gt lh
      let hck = xclk gt lh
      let p1 = (hck & ($phase gt 0.7)) | (1 - hrun)
      let p2 = hrun & ($phase lt 0.7)
      let rc = (hrst & hck) | (1 - hrun)
      let want_ph1 = p1
      let want_ph1a = p1
      let want_ph2s = p2 & (1 - hck)
      let want_prst = rc & p1
      let want_phci = p2 | (rc & p1)
      let want_pa_r = p1 | (p2 & hbs)
      let want_pa_l = p2 & (1 - hbs)
      let want_pb_r = (p1 & (1 - hm0)) | (p2 & hbs)
      let want_pb_l = (p1 & hm0) | (p2 & (1 - hbs))
      let want_pc_l = p2 & hbs
      let want_pc_g = p1 | (p2 & (1 - hbs))
      let want_pv_g = (p1 & (1 - hm1)) | p2
      let want_cmp_clk = hck & hrun & ($phase lt 0.7)
      foreach line $levels
        let xline = -9
        meas tran xline find v($line) at=$&ts
        let misses = misses + (xline lt -8)
        let got = xline gt vh
        let want = want_{$line}
        if got ne want
          let errors = errors + 1
          echo "level error: $line at $&ts"
        end
      end
      let xline = -9
      meas tran xline find v(ph1_b) at=$&ts
      let misses = misses + (xline lt -8)
      let errors = errors + ((xline gt vh) eq want_ph1)
      let xline = -9
      meas tran xline find v(ph1a_b) at=$&ts
      let misses = misses + (xline lt -8)
      let errors = errors + ((xline gt vh) eq want_ph1a)
      let xline = -9
      meas tran xline find v(phci_b) at=$&ts
      let misses = misses + (xline lt -8)
      let errors = errors + ((xline gt vh) eq want_phci)
      let xline = -9
      meas tran xline find v(ph2s_b) at=$&ts
      let misses = misses + (xline lt -8)
      let errors = errors + ((xline gt vh) eq want_ph2s)
      let xline = -9
      meas tran xline find v(prst_b) at=$&ts
      let misses = misses + (xline lt -8)
      let errors = errors + ((xline gt vh) eq want_prst)
      let xline = -9
      meas tran xline find v(pv_vb) at=$&ts
      let misses = misses + (xline lt -8)
      let errors = errors + ((xline gt vh) eq (p1 & hm1))
      let xline = -9
      meas tran xline find v(cmp_clk) at=$&ts
      let misses = misses + (xline lt -8)
      let errors = errors + ((xline gt vh) ne want_cmp_clk)
      let xline = -9
      meas tran xline find v(en_a) at=$&ts
      let misses = misses + (xline lt -8)
      let errors = errors + (xline lt vh)
      let xline = -9
      meas tran xline find v(swap_a) at=$&ts
      let misses = misses + (xline lt -8)
      let xswap = -9
      meas tran xswap find v(swap) at=$&ts
      let misses = misses + (xswap lt -8)
      let errors = errors + ((xline gt vh) ne (xswap gt lh))
    end
  end
  let c = c + 1
end

* mean currents over the running cycles
let idda = 1
let iddl = 1
meas tran idda avg i(vdda) from=2u to=9u
meas tran iddl avg i(vddl) from=2u to=9u
let misses = misses + (idda gt 0) + (iddl gt 0)

let misses = misses + (naz lt 10)
let az_gap_min_ns = azmin*1e9
let az_gap_max_ns = azmax*1e9
let gap_ns = gap*1e9
let advance_ns = advance*1e9
let ci_delay_ns = cisum/cin*1e9
let ci_delay_min_ns = cimin*1e9
let ci_delay_max_ns = cimax*1e9
let cmp_clk_ns = cmpmax*1e9
let ph2s_fall_ns = s2max*1e9
let ph1a_fall_ns = p1afall*1e9
let cmp_clk_fall_ns = cmpfall*1e9
let idd_ua = -idda*1e6
let iddl_ua = -iddl*1e6
echo "gap_ns = $&gap_ns"
echo "advance_ns = $&advance_ns"
echo "ci_delay_ns = $&ci_delay_ns"
echo "ci_delay_min_ns = $&ci_delay_min_ns"
echo "ci_delay_max_ns = $&ci_delay_max_ns"
echo "az_gap_min_ns = $&az_gap_min_ns"
echo "az_gap_max_ns = $&az_gap_max_ns"
echo "cmp_clk_ns = $&cmp_clk_ns"
echo "ph2s_fall_ns = $&ph2s_fall_ns"
echo "ph1a_fall_ns = $&ph1a_fall_ns"
echo "cmp_clk_fall_ns = $&cmp_clk_fall_ns"
echo "idd_ua = $&idd_ua"
echo "iddl_ua = $&iddl_ua"
echo "level_errors = $&errors"
echo "missing_edges = $&misses"
.endc
.end
