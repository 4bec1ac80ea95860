* A deck that control_block.sp sources: this line is its title, the next includes divider_leaf.sp from this file's folder; tests/test_cache.py
.include divider_leaf.sp
