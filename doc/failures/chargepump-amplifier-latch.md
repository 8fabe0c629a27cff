# Charge pump amplifier latched with the dummy at the rail

In the first cp_dc run at tt the dummy node sat at 1.78 V while out was held at 0.85 V, and the bench reported a dummy error of 1350 mV. Both folded-cascode PMOS cascodes had been netlisted with gate and source swapped, so the right branch carried no current and the output stage was driven fully on. We corrected the two device lines (gate on amp_vcp, source on the fold node) and resized both cascode bias diodes of the amplifier. The dummy now follows out within 2.4 mV from 0.45 to 1.25 V at tt, ss and ff.
