# Bench figures that kept their starting value

The serializer testbench started every hold and setup at one UI and every clock-to-output delay and skew at zero, and printed them whatever it had found. With the input of the dm resync latch held at 0 V in a copy of the deck, it counted 58 errors but still printed skew_m_ps = 0 and a tcq_resync figure taken from dp alone. A failed crossing check of the hold windows was echoed as ERROR, and signoff voids a run that prints ERROR, so a copy with the delay array's input held gave its rows nothing to read, the error count included. The delay array testbench printed its clock delays in the same way and also reported its failed checks as ERROR.

Both testbenches now print a timing figure only when every crossing and clock edge that it reads was found once where the bit changes and not at all where it does not, and they report failed checks as FAIL. In the same two copies the serializer testbench printed 58 and 545 errors, left out tcq_resync_*_ps and skew_m_ps in the first and hold_min_ps in the second, and serializer_hold read "not measured". With the delay array's input held, the delay array testbench printed 348 errors and no hold, so errors_drawn missed and hold_drawn read "not measured". Every figure of the unchanged decks is the same to the printed digit, the serializer's at tt, slow and fast and the delay array's at fast.
