* photodiode bench model
* lnip carries ln(photocurrent / 1 nA) as a voltage, so a ramp of lnip is an
* exponential ramp of light.  The dark current follows Arrhenius at ea.
.subckt photodiode k a lnip ea=0.60 cj=20f idark27=10f
.param kb=8.617333e-5
bph k a i = (1n*exp(v(lnip)) + idark27*exp(-(ea/kb)*(1/(temper+273.15) - 1/300.15)))
+ * (1 - exp(-max(v(k,a), -0.3)/(kb*(temper+273.15))))
cj k a {cj}
.ends photodiode
