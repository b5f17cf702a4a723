* klu in place of the default sparse solver for the decks that take no operating point of their own:
* the extracted blocks' coupling capacitors make each sparse factorisation about five times slower;
* the other benches keep the default, since klu breaks .noise and failed some operating points of
* the trim search
.options klu
