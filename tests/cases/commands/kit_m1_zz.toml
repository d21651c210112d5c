[[kit]]
rule = "M1.zz"
value = 0.18
layers = ["Metal1"]
text = "Min. Metal1 space, a rule that the kit's document does not have"
