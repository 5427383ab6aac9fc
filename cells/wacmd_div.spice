* STUB, not a design: ports only, to be replaced by the block owner
.subckt wacmd_div VDD VSS CKP CKN RSTB D0 D1 D2 D3 DIV
.ends wacmd_div
