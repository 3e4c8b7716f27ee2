* a pair's own extraction: each drain to s, b and both gates, and to unnamed nets of its own side, the
* coupling to each written DRAIN_NET in fF
.subckt pair da db ga gb s b
C0 da s DA_Se-15
C1 db__1 s DB_Se-15
C2 da ga DA_GAe-15
C3 db gb DB_GBe-15
C4 da gb DA_GBe-15
C5 db ga DB_GAe-15
C6 da b DA_Be-15
C7 db__1 b DB_Be-15
C8 da net_1_5_2_0 DA_U1e-15
C9 da net_1_5_4_0__2 DA_U2e-15
C10 db net_n1_5_2_0 DB_Ue-15
C11 ga b 3e-15
C12 gb b 3e-15
C13 ga s 1e-15
C14 gb s 1e-15
R0 db db__1 5
.ends
