Deliberate test bugs, one patch each, applied to a copy of the project by a [[fault]] entry. None is built yet; signoff/pending lists the faults of the specification.
