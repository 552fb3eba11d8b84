* inner include
rinner a b 1k
