<!-- ------------------------------------------------------------------------
     fault_ota2_bias.md   a planted fault that the rows did not catch
     ------------------------------------------------------------------------ -->

# OTA2's bias doubled went uncaught

## 1 Failure

The fault first planned to move a figure of the model, a second set of three units in OTA2's bias branch, was applied to a copy of the project and its admittance bench run at tt with `signoff sim` on the extracted core, a one-off run not kept. ceq_k50 read 466.3 pF, inside its window of 450 pF to 550 pF, so no row of the specification would catch it.

## 2 Cause

OTA1 and OTA2 carry doubled degeneration, so their 1/g_m is mostly the resistor. α = (2nU_T/I_B2 + R2/2)/(2nU_T/I_B1 + R1/2) then falls much less than the factor of two in I_B2 that a plain pair would give.

## 3 Fix

The design is unchanged, since the fault was a test that showed nothing. The planted slip is OTA2 left without its ldeg override, tests/faults/ota2_degeneration_default.patch, which halves its degeneration. In run E3 it failed ceq_k50 with 310.1 pF at tt and the own row model_alpha with 1.127 to 1.227 over the corners.
