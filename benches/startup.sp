Start-up of the bias and the tuning loops
.include ip/filter.spice
.include ip/soutra.spice
.param edge=0.2n tpd=100n tcal=150n tslow=1u tfast=20n
.csparam tpd={tpd} tcal={tcal} tslow={tslow} tfast={tfast} edge={edge}

* analog top at code 16 with its loads and precharge asserted
.subckt rig vdd vrefs iref pd cal
xdut vdd 0 inp inn outp outn vref iref pd code4 code3 code2 code1 code0 pre step chop win cal_en cmp soutra
rvref vrefs vref 100
rinp vrefs inp 50
rinn vrefs inn 50
coutp outp 0 0.3p
coutn outn 0 0.3p
rcode4 vdd code4 1k
rcode3 code3 0 1k
rcode2 code2 0 1k
rcode1 code1 0 1k
rcode0 code0 0 1k
rpre vdd pre 1k
rstep step 0 1k
rchop chop 0 1k
rwin win 0 1k
rcal cal cal_en 100
ccmp cmp 0 5f
.ends

* pd falls with the supply up
* cal_en is held high in the three cases that the row judges, so the replica loads vtune from the start.
vsuppd vddpd 0 {vdd}
vrefpd vrefpd 0 0.9
iirefpd vddpd irefpd 20u
cirefpd irefpd 0 0.5p
vpdpd pdspd 0 pwl(0 {vdd} {tpd} {vdd} {tpd+edge} 0)
rpdpd pdspd pdpd 100
xpd vddpd vrefpd irefpd pdpd vddpd rig

* supply ramp of 1 us with pd low
* The reference voltage and current come up with the supply, as they would from
* a reference on the same supply.
vsupslow vddslow 0 pwl(0 0 {tslow} {vdd})
vrefslow vrefslow 0 pwl(0 0 {tslow} 0.9)
iirefslow vddslow irefslow pwl(0 0 {tslow} 20u)
cirefslow irefslow 0 0.5p
rpdslow pdslow 0 100
xslow vddslow vrefslow irefslow pdslow vddslow rig

* supply ramp of 20 ns with pd low
vsupfast vddfast 0 pwl(0 0 {tfast} {vdd})
vreffast vreffast 0 pwl(0 0 {tfast} 0.9)
iireffast vddfast ireffast pwl(0 0 {tfast} 20u)
cireffast ireffast 0 0.5p
rpdfast pdfast 0 100
xfast vddfast vreffast ireffast pdfast vddfast rig

* pd falls with the supply up, cal_en rises 50 ns later
* The logic raises cal_en on the third clock edge after reset release, 40 to 60 ns after
* pd falls. This case is printed for the sequence and not judged.
vsuplogic vddlogic 0 {vdd}
vreflogic vreflogic 0 0.9
iireflogic vddlogic ireflogic 20u
cireflogic ireflogic 0 0.5p
vpdlogic pdslogic 0 pwl(0 {vdd} {tpd} {vdd} {tpd+edge} 0)
rpdlogic pdslogic pdlogic 100
vcallogic callogic 0 pwl(0 0 {tcal} 0 {tcal+edge} {vdd})
xlogic vddlogic vreflogic ireflogic pdlogic callogic rig

.control
save v(xpd.xdut.vtune) v(xslow.xdut.vtune) v(xfast.xdut.vtune) v(xlogic.xdut.vtune)
tran 0.1n 3u 0 2n

* final values, and the same 600 ns earlier
meas tran tune_pd avg v(xpd.xdut.vtune) from=2.6u to=3u
meas tran tune_slow avg v(xslow.xdut.vtune) from=2.6u to=3u
meas tran tune_fast avg v(xfast.xdut.vtune) from=2.6u to=3u
meas tran tune_logic avg v(xlogic.xdut.vtune) from=2.6u to=3u
meas tran tune_pd_early avg v(xpd.xdut.vtune) from=2u to=2.4u
let vtune_v = tune_pd
print vtune_v

* check that every case ended in one live operating point
* Lines near ground mean that the reference loop never left its zero-current state. Values
* that still move, or that differ between the cases, are not final.
let finals = vector(4)
let finals[0] = tune_pd
let finals[1] = tune_slow
let finals[2] = tune_fast
let finals[3] = tune_logic
let lowest_final_v = vecmin(finals)
let spreads = vector(2)
let spreads[0] = abs(tune_slow/tune_pd - 1) + abs(tune_fast/tune_pd - 1) + abs(tune_logic/tune_pd - 1)
let spreads[1] = abs(tune_pd_early/tune_pd - 1)
let final_spread_pct = 100*vecmax(spreads)
print lowest_final_v final_spread_pct
let live = 0
if lowest_final_v > 0.3
  if final_spread_pct < 0.1
    let live = 1
  end
end
if live < 1
  echo "no live final operating point, so no settling time"
end

* last time vtune is 1% from its final value, after each start
* A measure that finds no crossing keeps the value set before it, so each starts below zero.
let last_pd = -1
let last_slow = -1
let last_fast = -1
let last_logic = -1
if live > 0
  let err_pd = abs(v(xpd.xdut.vtune)/tune_pd - 1)
  let err_slow = abs(v(xslow.xdut.vtune)/tune_slow - 1)
  let err_fast = abs(v(xfast.xdut.vtune)/tune_fast - 1)
  let err_logic = abs(v(xlogic.xdut.vtune)/tune_logic - 1)
  meas tran last_pd when err_pd=0.01 cross=last
  meas tran last_slow when err_slow=0.01 cross=last
  meas tran last_fast when err_fast=0.01 cross=last
  meas tran last_logic when err_logic=0.01 cross=last
end

* settling times from pd falling and from the end of each ramp
* A line already within 1% when the ramp ends has settled, so its time is zero.
if last_pd > 0
  if last_slow > 0
    if last_fast > 0
      let settle_pd_ns = 1e9*(last_pd - tpd - edge/2)
      let settle_slow_ns = 1e9*(last_slow - tslow)
      let settle_fast_ns = 1e9*(last_fast - tfast)
      if settle_slow_ns < 0
        let settle_slow_ns = 0
      end
      if settle_fast_ns < 0
        let settle_fast_ns = 0
      end
      let times = vector(3)
      let times[0] = settle_pd_ns
      let times[1] = settle_slow_ns
      let times[2] = settle_fast_ns
      let settle_ns = vecmax(times)
      print settle_pd_ns settle_slow_ns settle_fast_ns
      print settle_ns
    end
  end
end
if last_logic > 0
  let settle_logic_ns = 1e9*(last_logic - tpd - edge/2)
  print settle_logic_ns
end
rusage time
.endc
.end
