* Two top plates with a capacitor between them

.subckt boule_cdac topp topn p00a n00a vssa
C0 p00a topp 100f
C1 topp vssa 20f
C2 topp topn 2f
C3 n00a topn 100f
C4 n00a topn 0.1p
C5 topn vssa 30f
C6 p00a vssa 1f
.ends
