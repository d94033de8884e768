* Threshold trim, as the tester sets VTH on each channel before use. Included by the
* trimmed decks only, just ahead of their own .control, which runs the trimmed pass.
*
* The specification gives the threshold offset before trim: untrimmed, 0.6 mV of trigger
* level at IN is 1.4 sigma of that offset, and a channel whose trip point lies above
* 1.5 mV at the LNA output holds DISC high at rest. So a tester finds each channel's
* trip point and sets VTH 1.5 mV above it.
*
* Trim pass: a copy of this deck without the sequencer (which does not run in an
* operating point, and then would not start in the transient), loaded under the same
* seed so that every device keeps its draw. Bisection on the operating point, 14 steps
* over +-8 mV, for the VTH - VMID at which DISC flips with IN at rest.
* signoff writes the assembled deck as run.sp in the run's folder.
.control
if $?trim_pass
  let lo = -8m
  let hi = 8m
  let k = 0
  while k < 14
    let mid = (lo + hi)/2
    alter VTHS dc = $&mid
    op
    if v(xdut.disc) > 0.6
      let lo = mid
    else
      let hi = mid
    end
    let k = k + 1
  end
  let vth_set = (lo + hi)/2 + 1.5m
  set vth_trim = "$&vth_set"
else
  shell cp run.sp trim_pass.sp
  shell sed -i -e /^ASEQ/d -e 1s/^/trim_pass_/ trim_pass.sp
  set trim_pass
  setseed $rndseed
  source trim_pass.sp
  unset trim_pass
* the trim pass was loaded last, as circuit 1; the deck itself is circuit 2
  setcirc 2
  alter VTHS dc = $vth_trim
  echo "vth_trim_v = $vth_trim"
end
.endc
