- just
- a list
