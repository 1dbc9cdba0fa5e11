* no device models, since the made-up cells hold no transistors
