# Trained code short of the jitter stretch row

With the extracted txout, the lane at the slow corner read 0.173 UI of far-end deterministic jitter at its trained code 7, against the stretch row of 0.15 UI. The schematic lane had read 0.177 UI there. The trainer takes the middle of the longest run of codes that are error-free at the +20 mV and -20 mV slicers. On the 14 dB line that run was codes 3 to 12 at every corner, but the eye does not peak in its middle. On the model at slow, the eye height rises by about 8.5 mV a code from 49 mV at code 3 to 105 mV at code 10 and falls to 87 mV at code 12. The jitter falls from 0.32 UI at code 5 to 0.11 UI at code 9 and 10. Code 7 sits on the rising slope, where the first post-cursor is still under-equalised and the crossings spread.

The training used 0.5 mV rms of slicer noise and 0.5 ps rms of clock jitter, far below what a far-end receiver would see, so codes 3 and 4 counted as clean with 9 mV and 18 mV beyond the slicers. The training now assumes 3 mV rms of noise and 1 ps rms of jitter (the defaults of `+mode=train` in benches/logic_tb.sv). A code then needs about 3 sigma beyond the slicers over its 1016-bit window, the clean run starts at code 5, and the trainer picks code 8 at every corner, for seeds 1 to 6 at tt, slow and fs. On the model at slow, code 8 leaves 0.132 UI of jitter and a 91.6 mV eye. At 2 mV rms the slow corner still trained to code 7. The logic bench's own cases sweep noiseless lines and are unchanged.

With the extracted txout and the new training, the lane bench at the slow corner (`signoff sim signoff/raistep.toml lane --corner slow`, 152 bits compared, no error) read 0.118 UI of jitter, a 95.2 mV eye and 0.882 UI of width at code 8.
