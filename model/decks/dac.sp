* Pufra model: tail current of a fixed-seed set of DAC instances at single-bit codes
.include @HEADER@
.include @NETLIST@
.include @PARAMS@
* the kit draws device mismatch only with this switch on, and the seed fixes the draws
.param MC_MM_SWITCH=1
.option seed=@SEED@
.csparam vddc={vdd}

vsupply vdd 0 {vdd}
vq q 0 {vdd}
vd0 d0 0 0
vd1 d1 0 0
vd2 d2 0 0
vd3 d3 0 0
vd4 d4 0 0
vd5 d5 0 0

@INSTANCES@

.control
set wr_singlescale
set wr_vecnames
echo "code @COLUMNS@" > dac.txt
foreach code 0 1 2 4 8 16 32 63
  let rest = $code
  let bit = 0
  while bit < 6
    let level = (rest - 2 * floor(rest / 2)) * vddc
    alter vd$&bit dc = $&level
    let rest = floor(rest / 2)
    let bit = bit + 1
  end
  op
  @LETS@
  echo "$code @CURRENTS@" >> dac.txt
  destroy all
end
.endc
.end
