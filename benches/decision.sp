comparator decision time, polarity and kickback

vdda vdda 0 {vdd}
vddl vddl 0 {vlogic}

* cmp_clk as the clock generator drives it
vclk clksrc 0 pulse(0 {vdd} 0.3u 1n 1n 200n 1u)
rclk clksrc cmp_clk 1k

* inputs change while the latch is in reset, one decision a microsecond
* first a plain negative, then +1 mV and -1 mV at the centre and at u1 - vcm = 0.1 V,
* then sums of 0.1 V with u1 - vcm at -0.5, 0.5, 0.6 and -0.6 V, then u2 at its limits
vu1 u1src 0 pwl(0.00u 1.3500 0.80u 1.3500 0.81u 1.4010 1.80u 1.4010 1.81u 1.3990 2.80u 1.3990 2.81u 1.5010 3.80u 1.5010 3.81u 1.4990 4.80u 1.4990 4.81u 0.9000 5.80u 0.9000 5.81u 1.9000 6.80u 1.9000 6.81u 2.0000 7.80u 2.0000 7.81u 0.8000 9.80u 0.8000 9.81u 2.0000)
vu2 u2src 0 pwl(0.00u 1.4000 2.80u 1.4000 2.81u 1.3000 4.80u 1.3000 4.81u 2.0000 5.80u 2.0000 5.81u 0.8000 6.80u 0.8000 6.81u 0.9000 7.80u 0.9000 7.81u 1.9000 8.80u 1.9000 8.81u 2.5000 9.80u 2.5000 9.81u 0.5000)
vvcm vcmsrc 0 1.4
ru1 u1src u1 10k
ru2 u2src u2 10k
rvcm vcmsrc vcm 10k
ibias ib 0 1u

* loop-filter outputs and the decoupled common mode, vcm carries two gates
xcu1 u1 0 cap_cmim w=25.8u l=25.8u
xcu2 u2 0 cap_cmim w=25.8u l=25.8u
xcvcm vcm 0 cap_cmim w=36.5u l=36.5u

xdut vdda vddl 0 u1 u2 vcm ib cmp_clk cmp comparator

* the next stage is a kit buffer on VDDL
xload cmpbuf cmp vddl 0 sg13g2_buf_2
xwcmp cmp 0 cparasitic c=5f

.tran 5n 11u
.save v(cmp_clk) v(cmp) v(u1) v(u2) v(vcm) v(vdda) v(vddl) i(vdda) i(vu1) i(vu2) i(vvcm)

.control
set num_threads=1
run
let vh = v(vdda)[0]/2
let lh = v(vddl)[0]/2
let npts = length(time)
let later = time[1,npts-1]
let sign = vector(11)
let sign[0] = -1
let sign[1] = 1
let sign[2] = -1
let sign[3] = 1
let sign[4] = -1
let sign[5] = 1
let sign[6] = -1
let sign[7] = 1
let sign[8] = -1
let sign[9] = 1
let sign[10] = -1
let errors = 0
let misses = 0
let pos = 0
let neg = 0
let kick = 0
let kickv = 0

let j = 0
while j lt 11
  let t0 = j*1e-6 + 0.2e-6
  let t1 = t0 + 0.6e-6
  let tclk = -1
  meas tran tclk when v(cmp_clk)=$&vh rise=1 from=$&t0 to=$&t1
  let misses = misses + (tclk lt 0)

  * polarity just before the next decision
  let ts = j*1e-6 + 0.9e-6
  let level = -9
  meas tran level find v(cmp) at=$&ts
  let misses = misses + (level lt -8)
  let got = 2*(level gt lh) - 1
  if got ne sign[j]
    let errors = errors + 1
  end

  * time to a valid cmp, every decision toggles it
  if j gt 0
    let tend = tclk + 500e-9
    let level = v(cmp) gt lh
    let step = abs(level[1,npts-1] - level[0,npts-2])
    let hit = (step eq 1) & (later ge tclk) & (later le tend)
    let tcmp = vecmin(hit*later + (1 - hit)*2)
    let d = 0
    if tcmp lt 1
      let d = tcmp - tclk
    else
      let misses = misses + 1
    end
    if sign[j] gt 0
      if d gt pos
        let pos = d
      end
    else
      if d gt neg
        let neg = d
      end
    end

    * charge drawn through the source resistors during the decision
    let ka = tclk - 2e-9
    let kb = tclk + 150e-9
    let q1 = 1
    let qv = 1
    meas tran q1 integ i(vu1) from=$&ka to=$&kb
    meas tran qv integ i(vvcm) from=$&ka to=$&kb
    let misses = misses + (q1 eq 1) + (qv eq 1)
    if abs(q1) gt kick
      let kick = abs(q1)
    end
    if abs(qv) gt kickv
      let kickv = abs(qv)
    end
  end
  let j = j + 1
end

let idda = 1
meas tran idda avg i(vdda) from=1u to=11u
let misses = misses + (idda gt 0)

let decision_pos_ns = pos*1e9
let decision_neg_ns = neg*1e9
let decision_ns = max(pos, neg)*1e9
let kick_fc = kick*1e15
let kick_vcm_fc = kickv*1e15
let idd_ua = -idda*1e6
echo "decision_ns = $&decision_ns"
echo "decision_pos_ns = $&decision_pos_ns"
echo "decision_neg_ns = $&decision_neg_ns"
echo "polarity_errors = $&errors"
echo "kick_fc = $&kick_fc"
echo "kick_vcm_fc = $&kick_vcm_fc"
echo "idd_ua = $&idd_ua"
echo "untoggled_decisions = $&misses"
.endc
.end
