# Slow model link from strided reads of the edge response

The first DPI link summed, for every received bit, the edge response of each edge still within its window at the sampling time. The edge response is stored on a T/512 grid over 225 UI at 14 dB (about 0.9 MB), so each of the roughly 225 edges read a different cache line and a byte cost 13 to 14 us. The link now adds each edge once, when it is sent, to a ring of the bits still to be sampled, from tables of the response at whole bits. Because the response is linear between its fine samples and a UI is a whole number of them, a blend of two such tables is exact for any edge offset, jittered or not. A byte now costs 4 to 8 us on the shared machine.
