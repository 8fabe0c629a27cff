# Output buffer: open-loop duty cycle moves with the corner

The first cut had the CML stage, self-biased inverters, drivers and the cross-coupled pair, with no trim. The buffer bench gave 48.9 % at tt, 52.3 % at ss and 48.2 % at ff. A 1.25 times wider pull-up in every inverter moved tt to 51.0 % and spread the corners from 48.7 to 54.1 %.

Each inverter adds its own rise and fall skew, and the pfet to nfet strength ratio changes from 2.6 at ss to 3.6 at ff, so no single sizing holds every corner. The cross-coupled pair does not remove the error because both outputs stretch their high time together.

Each output now has a trim loop. An RC average of the output is compared with a half-vdd tap of a resistor ladder, and the difference is fed as a current into the input of the self-biased inverter, which shifts its bias. The bench gives 50.5 % at tt, 50.6 % at ss and 50.3 % at ff.
