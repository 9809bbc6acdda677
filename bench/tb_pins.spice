* enable and trim from ideal sources, ahead of the inverters of the surroundings

.param code1=0 code0=1 t_en=0.20015n

* the enable edge sits 0.15 ps past 0.2 ns, off the noise sources' time grid, because a
* step of a rounding residue onto it stopped a fast run
ven en_b 0 pulse({vdd} 0 {t_en} 20p 20p 1 2)
vtrim1 trim1_b 0 {vdd*(1-code1)}
vtrim0 trim0_b 0 {vdd*(1-code0)}
