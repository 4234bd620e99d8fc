* a made-up rppd in the form of the kit's, with round numbers for hand sums
.subckt rppd 1 2 bn
.param w=1e-6 l=1e-6 b=0
+weff=w+0.01e-6
+leff=(b+1)*l
+rz=100e-6/w
+a=0.5*leff*w
+p=leff+w
NR1 1 bn 2 dt res_rppd L=leff W=weff m=1
+a1=a a2=a
+p1=p p2=p
+c1=1 c2=1 ; one contact at each end
.model res_rppd r3_cmc
+rsh=rsh_rppd
+rc=rz
+ca=100e-18
+cp=10e-18
+tc1rc=-1e-3
.ends rppd
