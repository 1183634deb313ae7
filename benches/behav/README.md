# Behavioural stand-ins (bench support, not product)

Each file defines a subcircuit with the same name and ports as the transistor block it stands in for, so that the
loop bench can close the loop on behavioural blocks first and then swap each block for its transistors, one at a
time (`python3 benches/loop.py --behav pfd,cp,...`; `make swap` runs the ladder). The signed-off loop bench uses
none of them. Digital parts are XSPICE with explicit delays (their default is 1 ns); the rest are B-sources.
