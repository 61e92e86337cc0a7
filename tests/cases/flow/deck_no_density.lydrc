# written by tests/cases/make_flow_cases.py
-&gt; do
    Activ_Act_a.dup
end.().output("Act.a", "Min. Activ width = 0.15")

	-&gt; do
	    Act_density.ext_without_density(0.35 .. 0.55, 'll')
	end.().output("AFil.g/g1", "Global Activ density [%] = 35.00 .. 55.00")
	-&gt; do
	    M1_density.ext_without_density(0.35 .. 0.60, 'll')
	end.().output("M1.j/k", "Global Metal1 density [%] = 35.00 .. 60.00")

-&gt; do
    M1_Nsram.ext_space(0.18.um)
end.().output("M1.b", "Min. Metal1 space or notch = 0.18")
