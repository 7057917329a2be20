* liftslew column stimulus
.param cf=0.8p
Vdd vdd 0 1.2
Icol vref bl PWL(0 0 259.5ns 0 260ns 4uA
+ 1.2595us 4uA 1.26u -4u
* rising cycle
+ 2.26u -4u ; held to the end
+ 3u -4u)
Ipulse vref bl pwl(0 0 260n 0 260.1n 20u 270n 20u 270.1n 0)
Ibias vdd nb dc 10u
Iexpr vref bl PWL(0 0 {tstep} 4u)
Idelay vref bl PWL(0 0 1n 1u) td=5n
Itwice vref bl PWL(0 0 1n 1u)
Itwice vref bl PWL(0 0 2n 1u)
.end
