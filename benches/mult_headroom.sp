* mult_headroom: Vds - Vdsat of every device of mult, worst over both X states and the output (RAMP) at 0.70 and 1.10 V
.param vlift = 0.25

vsup vdd_src 0 {vdd}
rsup vdd_src vdd 1
vxp xp_src 0 {0.9 + vlift + 0.15}
vxn xn_src 0 {0.9 + vlift - 0.15}
rxp xp_src xp 1k
rxn xn_src xn 1k
vyp yp_src 0 1.05
vyn yn_src 0 0.75
ryp yp_src yp 10k
ryn yn_src yn 10k
ib vdd ib 2u
vout out 0 0.7

vck ck 0 {vdd}
xdut vdd 0 xp xn yp yn out ib ck mult

.control
set num_threads=1
let xhi = @vxp[dc]
let xlo = @vxn[dc]

* device and model, in pairs
set devices = ( m1 nfet_01v8_lvt m2 nfet_01v8_lvt m3 nfet_01v8_lvt m4 nfet_01v8_lvt mr3 nfet_01v8_lvt mr4 nfet_01v8_lvt mf1 nfet_01v8_lvt mf2 nfet_01v8_lvt ms1 nfet_01v8 ms2 nfet_01v8 mb1 nfet_01v8 mb2 nfet_01v8 mb4 nfet_01v8 mb7 nfet_01v8 mb8 nfet_01v8 mb10 nfet_01v8 mn0c nfet_01v8 mn0 nfet_01v8 mn1c nfet_01v8 mn1 nfet_01v8 mb5 pfet_01v8_lvt mp0c pfet_01v8_lvt mca pfet_01v8_lvt mcb pfet_01v8_lvt mif1 pfet_01v8 mif2 pfet_01v8 mb3 pfet_01v8 mb6 pfet_01v8 mb9 pfet_01v8 mp0a pfet_01v8 mp0b pfet_01v8 mpa1 pfet_01v8 mpa2 pfet_01v8 mpa3 pfet_01v8 mpa4 pfet_01v8 mpb1 pfet_01v8 mpb2 pfet_01v8 mpb3 pfet_01v8 mpb4 pfet_01v8 )

setplot const
let worst = 10 * unitvec(50)
let j = 0
while j < 4
  if j = 0
    alter vxp dc = xhi
    alter vxn dc = xlo
    alter vout dc = 0.7
  end
  if j = 1
    alter vout dc = 1.1
  end
  if j = 2
    alter vxp dc = xlo
    alter vxn dc = xhi
    alter vck dc = 0
    alter vout dc = 0.7
  end
  if j = 3
    alter vout dc = 1.1
  end
  op
  let n = 0
  set name = 1
  foreach word $devices
    if $name = 1
      set dev = $word
      set name = 0
    else
      set vds = @m.xdut.x{$dev}.msky130_fd_pr__{$word}[vds]
      set vdsat = @m.xdut.x{$dev}.msky130_fd_pr__{$word}[vdsat]
      let margin = abs($vds) - abs($vdsat)
      if margin < worst[n]
        let worst[n] = margin
      end
      let n = n + 1
      set name = 1
    end
  end
  let j = j + 1
end

* the shunts ms1 and ms2 run in triode by design, so they are printed but not in the least
let least = 10
let n = 0
set name = 1
foreach word $devices
  if $name = 1
    let mv = worst[n] * 1e3
    echo "margin_{$word}_mv = $&mv"
    strcmp shunt1 $word ms1
    strcmp shunt2 $word ms2
    if $shunt1 * $shunt2 <> 0
      if worst[n] < least
        let least = worst[n]
      end
    end
    let n = n + 1
    set name = 0
  else
    set name = 1
  end
end
let least_mv = least * 1e3
echo "margin_min_mv = $&least_mv"
.endc
.end
