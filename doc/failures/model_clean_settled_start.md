# Clean-code sweep started from a settled line

The first logic bench picked code 7 on the nominal parameters where its own noiseless sweep of the model put the centre of the clean run at 8, so the training case failed. The trainer was right. `Model::clean` built its waveform from a line settled at the first bit and checked the first bits of PRBS7, which from the state 0x7F start with six zeros. The first one then followed an endless run of zeros, a pattern that a repeating PRBS7 never sends, and codes 2 to 4 failed there while the streamed link found them clean. The sweep now sends one whole PRBS7 period before the bits it checks, and it agrees with the stream: codes 2 to 12 clean and centre 7 on the nominal parameters.
