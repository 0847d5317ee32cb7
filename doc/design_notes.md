# Design notes

Failures met while building the blocks and the loop, each with what showed it, the cause and the fix.
Where a limit of the specification is involved, the note says which recorded attempt it was.

