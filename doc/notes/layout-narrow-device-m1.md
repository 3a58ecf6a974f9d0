# Layout: Metal1 spacing at the 0.3 um wide pull-ups

**Symptom.** The same DRC run gave 16 M1.b errors (Metal1 space 0.18 um), all at the four
0.3u/20u start-up pull-up units.

**Cause.** The Metal1 that takes a source or drain down to its track ran up to 0.3 um above the
bottom of the diffusion. On a 0.3 um wide device the contact is only 0.16 um tall, so that
Metal1 rose above the contact and came within 0.15 um of the gate contact's Metal1.

**Fix.** The Metal1 runs up to the device's centre line, which lies inside the contact for any
width. The next DRC run had no M1.b error.
