# Settling bench start state

The first settling bench started with channel A's capacitor preloaded and the amplifier outputs wherever the operating point left them (V1 at the 3.3 V rail). When the capacitor was connected, X1 jumped above VDD + |Vtp|, turned on the PMOS halves of the other channels' open switches, and moved channel B's held charge by 15 mV. The memory figure then read -36 dB.

In operation X1 moves only by the stored channel voltage from the clamp level, so the bench now starts with a clamp phase of INT1 and every hold node at analog ground, as after a reset. The memory into INT1 and INT2 then falls below the bench's resolution.
