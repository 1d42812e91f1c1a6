kit = "ihp-sg13g2"

[[cell]]
name = "pair_words"
kind = "hbt_pair"
emitters = "two"

[[cell]]
name = "pair_extra"
kind = "hbt_pair"
emitters = 2
fingers = 2
