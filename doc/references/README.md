# References

| Document | Sections used |
|---|---|
| An RF Receiver with an Integrated Adaptive Notch Filter for Multi-Standard Applications (Berkeley Wireless Research Center, Intel, Georgia Institute of Technology) | II for the notch concept and the synthesised inductor Zin = RF/(1 + A(s)), III for the switch trade-off, IV for the measured figures |

The paper's text was copied into this folder by command (`cp ../shared/references/rf-receiver-adaptive-notch-filter.txt doc/references/`) from the document the project started from. Nothing in it was retyped.
