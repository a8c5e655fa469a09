* V_GS sweeps of every unit in the deck, one file for each V_DS
* the deck sets vdslist and vgssweep before it includes this file
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=8
foreach vds $vdslist
  alter vdrain dc = $vds
  dc vgate $vgssweep
  wrdata sweep_{$vds}.dat all
  destroy all
end
.endc
