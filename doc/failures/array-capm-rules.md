# Array layout against the MIM rules

The first layout placed the units at 6.4 um by 5.2 um, dropped each bottom plate to its metal 2 track through a via2 under the capacitor, and put the top plate's via4 on the capacitor's own top contacts. Magic's full rules gave about 1,500 errors.

Cause: three rules of the MIM layer. A capacitor must keep 1.34 um from any bottom plate that is not its own (capm.11), a via2 may not come within 0.1 um of a capacitor (capm.8), and Magic does not allow a via4 over the generator's top-plate contacts.

Fix: the pitch is now 7.4 um by 5.6 um. The tracks moved to metal 1, and each plate drops through a via2 in its own margin to the right of the capacitor, where a metal 2 stub crosses to the plate's track. Each top plate reaches out to a metal 4 landing on its left, which carries the via4 up to the metal 5 strap. The ring's links span the whole plate, because 2 um links left notches that failed met3.3c. Magic's rules and the kit's KLayout deck now report no error.
