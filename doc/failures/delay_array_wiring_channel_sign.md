# Delay array wiring bench signed the channel current by its terminal order

The first version of the wiring bench signed each device's channel current (ids of the kit's PSP model, probed inside its model subcircuit) by whether the supply sat on the drain or on the source terminal. The model reports that current as flowing from the higher of the two terminals to the lower, whatever their order, so a PMOS with vdd on its source read as feeding vdd, and the bench stopped on the clock inverter at -178.6 µA at the fast corner. An operating point of one NMOS and one PMOS, each in both terminal orders, read the same positive ids in both orders.

The bench now takes the magnitude of ids and its direction from the voltages of the two terminals at every time point. The devices' vdd currents then add up to the block's own supply current within 0.01 % at tt, slow and fast, and the bench fails if they differ by more than 2 %.
