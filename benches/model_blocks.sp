dido_biquad blocks for the real-number model, the loop opened at n1 and n2
.include ../cells/dido_biquad.sp
.include fixture.sp

* The loop is opened by holding n1 and n2 at vcm through ideal sources, so every current
* below is one block's own: the follower's copies, each unit of the core, and each node's
* admittance. Each pin is held at vdd/2, where its next stage keeps it.
.param rng_level={vdd} imean=30n

vdd vdd 0 {vdd}
vaux vaux 0 {vdd}
vmid vmid 0 {vdd/2}
vrng rngd 0 {rng_level}
rrng rngd rng 1k
xref vaux iref ptat_ref
xpd vaux iin photodiode cpd=2p
ipd vaux iin dc {imean} ac 0
xdut vdd 0 iin rng iref lp bp hp br ap 0 n1 n2 vcm dido_biquad_open

en1 n1e 0 vcm 0 1
vn1 n1 n1e dc 0 ac 0
en2 n2e 0 vcm 0 1
vn2 n2 n2e dc 0 ac 0
vlp lp vmid dc 0 ac 0
vbp bp vmid dc 0 ac 0
vbr br vmid dc 0 ac 0
vhp hp vmid dc 0 ac 0
vap ap vmid dc 0 ac 0

.control
let fzero = vector(2)
let fzero[0] = 100e3
let fzero[1] = 10e3
let index = 0

* vectors that outlive an analysis must be made before the first one
let fx = 0
let fa = 0
let fb = 0
let drive = 0
let dv = 0
foreach range hi lo
  if index = 1
    alterparam rng_level=0
    alterparam imean=3n
    reset
  end
  let fx = fzero[index]
  let fa = fx/10
  let fb = fx*10
  let imean_na = @ipd[dc]*1e9
  echo "imean_{$range}_na = $&imean_na"
  echo "fzero_{$range}_hz = $&fx"

  * each drive alone, at f0/10, f0 and 10 f0
  let drive = 0
  foreach dname iin n1 n2 pins
    alter @ipd[acmag] = 0
    alter @vn1[acmag] = 0
    alter @vn2[acmag] = 0
    foreach pin lp bp br hp ap
      alter @v{$pin}[acmag] = 0
    end
    if drive = 0
      alter @ipd[acmag] = 1
    end
    if drive = 1
      alter @vn1[acmag] = 1
    end
    if drive = 2
      alter @vn2[acmag] = 1
    end
    if drive = 3
      foreach pin lp bp br hp ap
        alter @v{$pin}[acmag] = 1
      end
    end
    ac dec 1 $&fa $&fb
    foreach node n1 n2 lp bp br hp ap
      let y = i(v{$node})
      foreach k 0 1 2
        let yr = real(y[$k])
        let yi = imag(y[$k])
        echo "y_{$dname}_{$node}_{$range}_{$k}_re = $&yr"
        echo "y_{$dname}_{$node}_{$range}_{$k}_im = $&yi"
      end
    end
    let drive = drive + 1
  end

  * currents at balance, then each input held 0.3 V either side of vcm, where every
  * pair on it is fully steered
  op
  foreach node n1 n2 lp bp br hp ap
    let idc = i(v{$node})
    echo "i_0_{$node}_{$range} = $&idc"
  end
  foreach side 1 2
    let dv = 0.3
    foreach sign plus minus
      alter @vn{$side}[dc] = $&dv
      op
      foreach node n1 n2 lp bp br hp ap
        let idc = i(v{$node})
        echo "i_{$side}{$sign}_{$node}_{$range} = $&idc"
      end
      let dv = 0 - dv
    end
    alter @vn{$side}[dc] = 0
  end

  * n1's own conductance, with the damping pair steered off
  alter @ipd[acmag] = 0
  alter @vn2[acmag] = 0
  foreach pin lp bp br hp ap
    alter @v{$pin}[acmag] = 0
  end
  alter @vn1[acmag] = 1
  alter @vn1[dc] = 0.3
  ac dec 1 $&fa $&fb
  let gself = real(i(vn1)[0])
  echo "g_n1_steered_{$range} = $&gself"
  alter @vn1[dc] = 0
  let index = index + 1
end
.endc
.end
