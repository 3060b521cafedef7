isolation: coupling between the four detectors, RF at the gates and IF at the outputs

* RF: each input in turn is driven from 50 ohm at 5 GHz with the others at rest in
* 50 ohm, and every other detector's gate, every replica gate and VB are read against
* the driven gate. IF: with every input at rest, a small current injected at one
* M1 drain at a time stands for that detector's detected current at 10 MHz, and
* every other detector's OUT - REF is read against the driven detector's. A 10 MHz
* drive at RFIN would reach VB through RG, a path that a real IF does not have.
* Each figure is the worst pair, in dB. Each pair starts from 1000 dB, so a pair that
* cannot be read (a missing net, a zero drive) leaves a failing figure, never a pass.

vsupply vdd 0 {vdd}
vdrive1 s1 0 dc 0 ac 0
vdrive2 s2 0 dc 0 ac 0
vdrive3 s3 0 dc 0 ac 0
vdrive4 s4 0 dc 0 ac 0
rsource1 s1 rfin1 50
rsource2 s2 rfin2 50
rsource3 s3 rfin3 50
rsource4 s4 rfin4 50
cout1 out1 0 0.5p
cout2 out2 0 0.5p
cout3 out3 0 0.5p
cout4 out4 0 0.5p
cref1 ref1 0 0.5p
cref2 ref2 0 0.5p
cref3 ref3 0 0.5p
cref4 ref4 0 0.5p
xdut rfin1 rfin2 rfin3 rfin4 out1 out2 out3 out4 ref1 ref2 ref3 ref4 vdd 0 detector_quad
iinject1 0 xdut.d1 dc 0 ac 0
iinject2 0 xdut.d2 dc 0 ac 0
iinject3 0 xdut.d3 dc 0 ac 0
iinject4 0 xdut.d4 dc 0 ac 0

.control
* RF COUPLING AT 5 GHZ
let rf_worst = -1000
foreach driven 1 2 3 4
  alter @vdrive1[acmag] = 0
  alter @vdrive2[acmag] = 0
  alter @vdrive3[acmag] = 0
  alter @vdrive4[acmag] = 0
  alter @vdrive{$driven}[acmag] = 1
  ac lin 1 5g 5g
  let gate = v(xdut.g{$driven})
  let coupling = 1000
  let coupling = db(v(xdut.vb) / gate)
  echo "pair g$driven to vb: $&coupling dB"
  if coupling > rf_worst
    let rf_worst = coupling
  end
  foreach other 1 2 3 4
    let coupling = 1000
    let coupling = db(v(xdut.gr{$other}) / gate)
    echo "pair g$driven to gr$other: $&coupling dB"
    if coupling > rf_worst
      let rf_worst = coupling
    end
    if $other <> $driven
      let coupling = 1000
      let coupling = db(v(xdut.g{$other}) / gate)
      echo "pair g$driven to g$other: $&coupling dB"
      if coupling > rf_worst
        let rf_worst = coupling
      end
    end
  end
  setplot const
end
echo "rf_coupling_db = $&rf_worst"

* IF CROSSTALK AT 10 MHZ
alter @vdrive1[acmag] = 0
alter @vdrive2[acmag] = 0
alter @vdrive3[acmag] = 0
alter @vdrive4[acmag] = 0
let if_worst = -1000
foreach driven 1 2 3 4
  alter @iinject1[acmag] = 0
  alter @iinject2[acmag] = 0
  alter @iinject3[acmag] = 0
  alter @iinject4[acmag] = 0
  alter @iinject{$driven}[acmag] = 1
  ac lin 1 10meg 10meg
  let own = v(out{$driven}) - v(ref{$driven})
  foreach other 1 2 3 4
    if $other <> $driven
      let crosstalk = 1000
      let crosstalk = db((v(out{$other}) - v(ref{$other})) / own)
      echo "pair d$driven to detector $other: $&crosstalk dB"
      if crosstalk > if_worst
        let if_worst = crosstalk
      end
    end
  end
  setplot const
end
echo "if_crosstalk_db = $&if_worst"
.endc
.end
