* SA core

.subckt sa_core VDD VSS INP INN REFP REFN VCM VCMI PHI1 PHI1B PHI1E B2 B1 B0 B2N B1N B0N
+ CKC Q QN READY

* sample and switch
xdac VDD VSS INP INN REFP REFN VCM VCMI TOPP TOPN PHI1 PHI1B PHI1E B2 B1 B0 B2N B1N B0N
+ sa_dac

* compare, inputs crossed so that Q is high above the threshold
xcomparator VDD VSS TOPN TOPP CKC Q QN READY comparator

.ends sa_core
