/* block_instances unit test: three ils_hd cells, two swap families (only
   the lines checks/block_instances.tcl reads) */
library (ils_hd_case) {
    cell ("ils_hd__inv_1") {
        cell_footprint : "ils_inv";
    }
    cell ("ils_hd__inv_4") {
        cell_footprint : "ils_inv";
    }
    cell ("ils_hd__buf_2") {
        cell_footprint : "ils_buf";
    }
}
