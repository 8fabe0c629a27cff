# Pulse bench ignored the gain code given on the command line

The first cp_pulse runs at gain codes 0 and 7 at tt, started with `--param gain_code=0` and `--param gain_code=7` through scripts/rundeck.py, both printed the code 3 figures (gain_up_ua = 101.177). The script writes its parameters into the kit header, ahead of the deck, and the deck's own `.param gain_code=3` comes later and wins. We ran codes 0 and 7 again from copies of the deck with the default edited, which gave 70.9 and 141.4 uA of up gain. Until the script places its parameters after the deck's own, a parameter that the deck defines can only be changed by editing the deck.
