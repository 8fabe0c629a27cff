* REGISTER LEVELS
* Set by the parameters band, trim and gain of the deck that includes this file.
Vband4 band4 0 {vdd*(floor(band/16)-2*floor(band/32))}
Vband3 band3 0 {vdd*(floor(band/8)-2*floor(band/16))}
Vband2 band2 0 {vdd*(floor(band/4)-2*floor(band/8))}
Vband1 band1 0 {vdd*(floor(band/2)-2*floor(band/4))}
Vband0 band0 0 {vdd*(band-2*floor(band/2))}
Vtrim_up4 trim_up4 0 {vdd*(floor(trim/16)-2*floor(trim/32))}
Vtrim_up3 trim_up3 0 {vdd*(floor(trim/8)-2*floor(trim/16))}
Vtrim_up2 trim_up2 0 {vdd*(floor(trim/4)-2*floor(trim/8))}
Vtrim_up1 trim_up1 0 {vdd*(floor(trim/2)-2*floor(trim/4))}
Vtrim_up0 trim_up0 0 {vdd*(trim-2*floor(trim/2))}
Vgain3 gain3 0 {vdd*(floor(gain/8)-2*floor(gain/16))}
Vgain2 gain2 0 {vdd*(floor(gain/4)-2*floor(gain/8))}
Vgain1 gain1 0 {vdd*(floor(gain/2)-2*floor(gain/4))}
Vgain0 gain0 0 {vdd*(gain-2*floor(gain/2))}
Vbias_en bias_en 0 {vdd}
