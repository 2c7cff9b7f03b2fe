# Replica wordline slowed by the column strap

## What was seen

With the replica column drawn and the replica's wordline driver at a read row's sizes, the replica wordline crossed half VDD 68 ps after the far wordline at tt and 120 ps after it at ss. In the sense bench, SE came at 0.589 ns at tt against 0.494 ns on the schematic replica, later than with the replica row alone, though the replica bitline now has a real bitline's load.

## Cause

The replica wordline feeds a real row's 32 read gates and then the column's strap and its 32 read gates, with 2 more in the column's replica-row cell. The extraction gives it 39.7 fF of wire against 26.5 fF with the replica row alone and 27.1 fF on a real row. With the gates, that is about 1.75 times a row's load.

## Fix

The replica's wordline driver is a read row's NAND3 and inverter scaled by 1.75, so that each stage sees the load ratio of a read row. The replica wordline then crosses 9 ps after the far wordline at tt and 15 ps after it at ss. The larger NAND adds gate load on RWLEN, which moved the far wordline 2 ps later at tt and 4 ps later at ss.

## Run

The sense bench at tt and ss on the extracted array, `signoff sim signoff/keirow.toml sense --corner tt --samples 0` before and after the scaling.
