# Up pulses lost charge because the two steering paths had different drops

In the cp_pulse bench the charge gain for short up-leading pulses was 95 uA at tt and 91 uA at ss, against about 100 uA for down-leading pulses. Droop of the dummy node was ruled out, because an eleven times larger dummy capacitor left the loss unchanged at ss. The out path runs through the enable transmission gate and the dummy path did not. up_source therefore moved by the drop of that gate at each switch event, and part of the current went into recharging the node. We added an always-on copy of the enable gate in each dummy path. The near-zero gains are now 102.5 and 101.8 uA at tt and 103.1 and 103.7 uA at ss.
