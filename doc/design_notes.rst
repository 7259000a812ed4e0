Design notes
============

Each entry is a design failure met while building the lane, with its cause and the fix. The
bench and corner that showed it are named.

