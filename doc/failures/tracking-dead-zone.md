# Accumulator wander in the PFD's dead zone

## Failure

Locked runs at tt took 57 reference periods to raise LOCKED, because A swung by up to 28/32 LSB in a slow cycle of about 30 periods and restarted LOCKED's 16-period window (A within 7/32 LSB of the window's start) again and again. Each lock run lasted about 60 periods, 750 CPU s, and a re-lock at fast took 76 periods.

## Cause

The PFD counts at 64 MHz, so the phase error reads zero over a 15.6 ns dead zone. In tracking, Kp was 1/2 code, which moves the DCO phase by about 4.5 ns a period. Once A lay more than about 16/32 LSB from its lock value, its frequency error drifted the phase by more than the proportional kick could return, so e stayed at one count for up to 14 periods while Ki = 1/16 moved A by 2/32 LSB each period, past the lock value.

## Fix

Kp is 1 code in tracking as in acquisition, a 9 ns kick that returns the phase into the dead zone within a period, and the tracking Ki is 1/32 code per count. At tt A then stayed between 408/32 and 416/32 after acquisition, and LOCKED rose at period 31 (window from period 16). A tracking Kp of 1 with Ki = 1/16 kept A between 406/32 and 416/32 and raised LOCKED at period 40.
