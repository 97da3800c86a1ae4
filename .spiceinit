set ngbehavior=hsa
set ng_nomodcheck
set num_threads=1
set norefvalue
set numdgt=10
