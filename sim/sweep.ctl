* V_GS sweeps of every unit in the deck, one file for each bulk bias and V_DS
* the deck sets vsblist, vdslist and vgssweep before it includes this file
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=8
foreach vsb $vsblist
  alter vbulk dc = $vsb
  foreach vds $vdslist
    alter vdrain dc = $vds
    dc vgate $vgssweep
    wrdata sweep_{$vsb}_{$vds}.dat all
    destroy all
  end
end
.endc
