* time-step guide for the whole core: a breakpoint every 0.5 ns from 1.5 to 6 ns after each falling clock edge
* the strobe falls in that window at every corner, and a single step across its fall can flip a decided comparator
vguide guide 0 pwl(0 0 {period/2+1.5n} 0 {period/2+2n} 1m {period/2+2.5n} 0 {period/2+3n} 1m {period/2+3.5n} 0
+ {period/2+4n} 1m {period/2+4.5n} 0 {period/2+5n} 1m {period/2+5.5n} 0 {period/2+6n} 1m {period} 0) r=0 td={period}
rguide guide 0 1meg
