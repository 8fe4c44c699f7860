kind = "flop"        # "latch": transparent while the clock pin is 1; "flop": rising-edge flip-flop
clock = "CLK"
data = "D"
[outputs]
Q = "IQ"             # the stored value
Q_N = "IQN"          # its complement
