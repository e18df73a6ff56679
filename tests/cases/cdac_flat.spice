* Flat extraction-style CDAC with two rows a half

.subckt boule_cdac topp topn dac0 dacn0 vref vssa p00a p00b p01a p01b n00a n00b n01a n01b
X0 p00a dac0 vssa vssa sky130_fd_pr__nfet_01v8 ad=0.1218p pd=1.42u as=0.1218p ps=1.42u w=0.42u l=0.15u
X1 p00a dac0 vref vref sky130_fd_pr__pfet_01v8 ad=0.2436p pd=2.26u as=0.2436p ps=2.26u w=0.84u l=0.15u
C0 p00a topp 2.5f
C1 topp p00a 0.31fF
C2 p00b topp 0.4e-15
C3 topp p01a 5.6fF
C4 p01b topp 0.44f
C5 p00a vssa 1.8f
C6 topp vssa 11.3f
C7 p01a topn 0.02f
C8 p00a p01a 0.15f
C9 n00a topn 2.9f
C10 topn n00b
+ 0.41f
C11 topn n01a 5.0f
C12 n01a topn 0.6f
C13 n01b topn 4.4e-16 $ coupling of the b finger
C14 n01b topp 0.03f
C15 n00a vssa 1.8f
C16 p01b vssa 0.6f
.ends

.subckt boule_cdac_other topp p00a p00b
C0 p00a topp 9f
C1 p00b topp 9f
.ends
